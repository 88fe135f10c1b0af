v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=xpd W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {weak pull-down, about 100 k} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=xsp1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=upper}
T {pmos stack, 2x for equal edges} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=xsp2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=in}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=upper}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=trig}
T {matches upper stack} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=xsp3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=trig}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=upper}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
T {feedback, sets falling threshold} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=xsn2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=in}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=trig}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=lower}
T {nmos stack} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=xsn1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=in}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=lower}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
T {matches lower stack} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=xsn3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l24 lab=trig}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l27 lab=lower}
T {feedback, sets rising threshold} 2460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=xb1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l28 lab=trig}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l31 lab=trig_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=xb1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l32 lab=trig}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=trig_b}
C {devices/lab_pin.sym} 20 300 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 lab=vss}
T {min size} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=xb2p W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l36 lab=trig_b}
C {devices/lab_pin.sym} 420 270 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 1 {name=l39 lab=out_b}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=xb2n W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l40 lab=trig_b}
C {devices/lab_pin.sym} 820 270 0 1 {name=l41 lab=out_b}
C {devices/lab_pin.sym} 820 300 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 820 330 0 1 {name=l43 lab=vss}
T {taper, about 1.5x} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=xb3p W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l44 lab=out_b}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l47 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=xb3n W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l48 lab=out_b}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l51 lab=vss}
T {drives pfd, logic and wire} 1660 240 0 0 0.2 0.2 {}
