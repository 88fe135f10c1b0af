** a small phase buffer written for the stand-in tests: two input devices on inb, whose fan-out
** is three pfets (0.5 + 0.25 + 0.75 um) and two nfets (0.4 + 0.3 um), and an unrelated inverter
.subckt other a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=9
.ends
.subckt outbuf in en rstn out vdd vss
*.PININFO in:I en:I rstn:I out:O vdd:B vss:B
Xxip inb in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ m=1
Xxin inb in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 m=1
Xa cb inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 m=1
Xb cb inb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.4 nf=1 m=1
Xc e1 inb f1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.25 nf=1 m=1
Xd f2 inb f3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.3 nf=1 m=1
Xe nb inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.75 nf=1 m=1
Xf out nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=1
.ends
