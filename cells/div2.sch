v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=rstn}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=q}
C {devices/opin.sym} -200 180 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -200 240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=rstn}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=rst}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {min size, static} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l5 lab=rstn}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l6 lab=rst}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {min size, static} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 lab=rst}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=f}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
T {static, wide to keep stack fast} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l13 lab=rst}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l14 lab=x}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=vss}
T {holds x low, static} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M5 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l17 lab=s}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l18 lab=f}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l19 lab=a}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 lab=vdd}
T {three in series} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M6 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l22 lab=a}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l24 lab=vdd}
T {as M5, clock next to x} 2260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l25 lab=s}
C {devices/lab_pin.sym} 220 170 0 1 {name=l26 lab=x}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 lab=vss}
T {discharge only} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 620 170 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=y}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=vdd}
T {precharge} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M9 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l34 lab=y}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l35 lab=c}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l36 lab=vss}
T {two in series} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M10 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l38 lab=c}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l40 lab=vss}
T {as M9} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M11 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l41 lab=y}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l43 lab=s}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l44 lab=vdd}
T {sets s rise} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l45 lab=clk}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l46 lab=s}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l47 lab=e}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l48 lab=vss}
T {clock next to s, no charge sharing} 2260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l49 lab=y}
C {devices/lab_pin.sym} 220 370 0 1 {name=l50 lab=e}
C {devices/lab_pin.sym} 220 430 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l52 lab=vss}
T {as M12, s fall} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l53 lab=rst}
C {devices/lab_pin.sym} 620 370 0 1 {name=l54 lab=s}
C {devices/lab_pin.sym} 620 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l56 lab=vss}
T {holds s low with clock stopped} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M15 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 400 0 0 {name=l57 lab=s}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l59 lab=qb}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l60 lab=vdd}
T {light load on s} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l61 lab=s}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l62 lab=qb}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l64 lab=vss}
T {half of M15} 1460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M17 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l65 lab=qb}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l67 lab=q}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l68 lab=vdd}
T {drives next clock and pfd} 1860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M18 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l69 lab=qb}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l70 lab=q}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l72 lab=vss}
T {half of M17} 2260 340 0 0 0.2 0.2 {}
