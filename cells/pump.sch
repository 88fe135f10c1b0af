v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=c1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=c0}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=iref}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=ibias}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vctrl}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l4 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l6 lab=enb}
C {devices/lab_pin.sym} 480 0 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 30 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 30 0 1 {name=l12 lab=nc0}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 0 0 0 {name=l13 lab=c0}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l16 lab=nc0}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l18 lab=nc0}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l20 lab=stack0}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=c0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l22 lab=stack0}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l25 lab=nc0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 230 0 1 {name=l28 lab=ac0}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 200 0 0 {name=l29 lab=nc0}
C {devices/lab_pin.sym} 480 170 0 1 {name=l30 lab=ac0}
C {devices/lab_pin.sym} 480 200 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 480 230 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 200 0 0 {name=l33 lab=en}
C {devices/lab_pin.sym} 740 170 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 740 200 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 740 230 0 1 {name=l36 lab=nc1}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 200 0 0 {name=l37 lab=c1}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l40 lab=nc1}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l42 lab=nc1}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l44 lab=stack1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l45 lab=c1}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l46 lab=stack1}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l49 lab=nc1}
C {devices/lab_pin.sym} 220 370 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l52 lab=ac1}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 400 0 0 {name=l53 lab=nc1}
C {devices/lab_pin.sym} 480 370 0 1 {name=l54 lab=ac1}
C {devices/lab_pin.sym} 480 400 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 480 430 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M15 W=96 L=4 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 400 0 0 {name=l57 lab=iref}
C {devices/lab_pin.sym} 740 370 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 740 400 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 740 430 0 1 {name=l60 lab=iref}
T {six units, so a unit carries a sixth of the copy net of its i0 take-back, for about 2.0 MHz at tt} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=M16 W=96 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 400 0 0 {name=l61 lab=iref}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l64 lab=nd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=M17 W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l65 lab=nd}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l66 lab=nd}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l68 lab=vss}
T {unit sink, headroom at 0.5 V} 1280 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M18 W=96 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l69 lab=iref}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l72 lab=su0}
T {up units 1, 1, 2, 96 um wide so a unit keeps its saturation at 1.3 V and ss} 1540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l73 lab=enb}
C {devices/lab_pin.sym} 220 570 0 1 {name=l74 lab=su0}
C {devices/lab_pin.sym} 220 600 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 1 {name=l76 lab=ps}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=M19 W=96 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 600 0 0 {name=l77 lab=iref}
C {devices/lab_pin.sym} 480 570 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 480 600 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 480 630 0 1 {name=l80 lab=su1}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 600 0 0 {name=l81 lab=nc0}
C {devices/lab_pin.sym} 740 570 0 1 {name=l82 lab=su1}
C {devices/lab_pin.sym} 740 600 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 740 630 0 1 {name=l84 lab=ps}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=M20 W=96 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 600 0 0 {name=l85 lab=iref}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l88 lab=su2}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M23 W=2 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l89 lab=nc1}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l90 lab=su2}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l92 lab=ps}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M24 W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l93 lab=nd}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l94 lab=sd0}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l96 lab=vss}
T {down units 1, 1, 2} 1540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l97 lab=en}
C {devices/lab_pin.sym} 220 770 0 1 {name=l98 lab=ns}
C {devices/lab_pin.sym} 220 800 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 220 830 0 1 {name=l100 lab=sd0}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=M25 W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 800 0 0 {name=l101 lab=nd}
C {devices/lab_pin.sym} 480 770 0 1 {name=l102 lab=sd1}
C {devices/lab_pin.sym} 480 800 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 480 830 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 800 0 0 {name=l105 lab=ac0}
C {devices/lab_pin.sym} 740 770 0 1 {name=l106 lab=ns}
C {devices/lab_pin.sym} 740 800 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 740 830 0 1 {name=l108 lab=sd1}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=M26 W=16 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 800 0 0 {name=l109 lab=nd}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l110 lab=sd2}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=M29 W=1 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l113 lab=ac1}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l114 lab=ns}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l116 lab=sd2}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M30 W=1.25 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l117 lab=upb}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l118 lab=ps}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l120 lab=vctrl}
T {1.25 um for the copied unit at 1.3 V and 1.71 V, still narrow so UP does not lead DN} 1540 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M31 W=1.25 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l121 lab=up}
C {devices/lab_pin.sym} 220 970 0 1 {name=l122 lab=ps}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l124 lab=vrep}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1000 0 0 {name=M32 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l125 lab=dn}
C {devices/lab_pin.sym} 480 970 0 1 {name=l126 lab=vctrl}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 480 1030 0 1 {name=l128 lab=ns}
T {low vt, so DN turns on in time near 1.3 V} 500 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1000 0 0 {name=M33 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l129 lab=dnb}
C {devices/lab_pin.sym} 740 970 0 1 {name=l130 lab=vrep}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l132 lab=ns}
C {sky130_fd_pr/pfet_01v8.sym} 980 1000 0 0 {name=M34 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l133 lab=ibias}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1000 1000 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l136 lab=ibias}
T {load for the 10 uA sink} 1020 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1000 0 0 {name=M35 W=2 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l137 lab=ibias}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1260 1000 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l140 lab=ptail}
T {20 uA tails from the 10 uA sink} 1280 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M46 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l141 lab=ibias}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l144 lab=ntailin}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M36 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l145 lab=ntailin}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l146 lab=ntailin}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=M37 W=4 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l149 lab=ntailin}
C {devices/lab_pin.sym} 480 1170 0 1 {name=l150 lab=ntail}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 480 1230 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1200 0 0 {name=M38 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l153 lab=vctrl}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l154 lab=nload}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l156 lab=ntail}
T {nmos half, top of the range} 760 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1200 0 0 {name=M39 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l157 lab=vrep}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l158 lab=vrep}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l160 lab=ntail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1200 0 0 {name=M40 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l161 lab=nload}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l164 lab=nload}
T {low vt load keeps the pair saturated at 1.35 V} 1280 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=M41 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l165 lab=nload}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l168 lab=vrep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=M42 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l169 lab=vctrl}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l170 lab=ptail}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l172 lab=pload}
T {pmos half, bottom of the range} 240 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1400 0 0 {name=M43 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l173 lab=vrep}
C {devices/lab_pin.sym} 480 1370 0 1 {name=l174 lab=ptail}
C {devices/lab_pin.sym} 480 1400 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 480 1430 0 1 {name=l176 lab=vrep}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=M44 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l177 lab=pload}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l178 lab=pload}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=M45 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l181 lab=pload}
C {devices/lab_pin.sym} 1000 1370 0 1 {name=l182 lab=vrep}
C {devices/lab_pin.sym} 1000 1400 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1000 1430 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1400 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1370 0 1 {name=l185 lab=vrep}
C {devices/lab_pin.sym} 1240 1430 0 1 {name=l186 lab=vss}
T {holds vrep while UP or DN is on alone} 1280 1380 0 0 0.2 0.2 {}
