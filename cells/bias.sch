v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=ib_ring}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=ib_pref}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ib_pump}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ib_filt}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=bias_ok}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=pg}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l4 lab=ng}
T {long pmos mirror, supply rejection} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 0 {name=l5 lab=pg}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 480 30 0 1 {name=l8 lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l10 lab=ng}
C {devices/lab_pin.sym} 740 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 30 0 1 {name=l12 lab=vss}
T {unit nmos, sets 10 uA with R1} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=M4 W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 0 0 0 {name=l13 lab=ng}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l14 lab=pg}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l16 lab=rs}
T {4x unit, beta ratio} 1020 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=R1 W=1 L=35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l17 lab=rs}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 lab=vss}
T {sets core current} 1280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=ng}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=ib_ring}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
T {unit sink, 10 uA} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l24 lab=ng}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 lab=ib_pref}
C {devices/lab_pin.sym} 220 200 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M7 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 200 0 0 {name=l28 lab=ng}
C {devices/lab_pin.sym} 480 170 0 1 {name=l29 lab=ib_pump}
C {devices/lab_pin.sym} 480 200 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 480 230 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M8 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 200 0 0 {name=l32 lab=ng}
C {devices/lab_pin.sym} 740 170 0 1 {name=l33 lab=ib_filt}
C {devices/lab_pin.sym} 740 200 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 740 230 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=M9 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 200 0 0 {name=l36 lab=pg}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l39 lab=sense}
T {core copy against weak sink} 1020 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M10a W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l41 lab=sense}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l43 lab=weak1}
T {weak sink stack, about 2.5 uA} 1280 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M10b W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l45 lab=weak1}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l47 lab=weak2}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M10c W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 220 370 0 1 {name=l49 lab=weak2}
C {devices/lab_pin.sym} 220 400 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 220 430 0 1 {name=l51 lab=weak3}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M10d W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 400 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 480 370 0 1 {name=l53 lab=weak3}
C {devices/lab_pin.sym} 480 400 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 480 430 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 400 0 0 {name=l56 lab=sense}
C {devices/lab_pin.sym} 740 370 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 740 400 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 740 430 0 1 {name=l59 lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M12 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 400 0 0 {name=l60 lab=sense}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l61 lab=kick}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 lab=kick}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l67 lab=bias_ok}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l68 lab=kick}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l69 lab=bias_ok}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l72 lab=kick}
C {devices/lab_pin.sym} 220 570 0 1 {name=l73 lab=pg}
C {devices/lab_pin.sym} 220 600 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 220 630 0 1 {name=l75 lab=vss}
T {start-up, off once sense is high} 240 580 0 0 0.2 0.2 {}
