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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=ng}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {lvt, the standard pmos needs about 1.2 V at L=2} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M2 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 660 30 0 1 {name=l7 lab=pg}
C {devices/lab_pin.sym} 660 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l9 lab=ng}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l12 lab=vss}
T {unit nmos, about 10 uA with R1} 1120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 0 0 0 {name=M4a W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l15 lab=rs}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l16 lab=vss}
T {four units, beta ratio} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=M4b W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l17 lab=pg}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l18 lab=ng}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l19 lab=rs}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M4c W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l21 lab=pg}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 lab=ng}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l23 lab=rs}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4d W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 lab=pg}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=ng}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 lab=rs}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 200 0 0 {name=R1 W=1 L=36.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 170 0 1 {name=l29 lab=rs}
C {devices/lab_pin.sym} 640 230 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l32 lab=ib_ring}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l33 lab=ng}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 200 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 170 0 1 {name=l36 lab=ib_pref}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l37 lab=ng}
C {devices/lab_pin.sym} 1540 230 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1540 200 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 200 0 0 {name=M7 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 170 0 1 {name=l40 lab=ib_pump}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l41 lab=ng}
C {devices/lab_pin.sym} 1980 230 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M8 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l44 lab=ib_filt}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l45 lab=ng}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M9 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l49 lab=pg}
C {devices/lab_pin.sym} 220 430 0 1 {name=l50 lab=sense}
C {devices/lab_pin.sym} 220 400 0 1 {name=l51 lab=vdd}
T {core copy against the weak sink} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=M10a W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l52 lab=sense}
C {devices/lab_pin.sym} 620 400 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 660 430 0 1 {name=l54 lab=weak1}
C {devices/lab_pin.sym} 660 400 0 1 {name=l55 lab=vss}
T {weak sink stack, about 2 uA} 680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=M10b W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l56 lab=weak1}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l58 lab=weak2}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 400 0 0 {name=M10c W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 370 0 1 {name=l60 lab=weak2}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1540 430 0 1 {name=l62 lab=weak3}
C {devices/lab_pin.sym} 1540 400 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 400 0 0 {name=M10d W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 370 0 1 {name=l64 lab=weak3}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1980 430 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1980 400 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l69 lab=sense}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l70 lab=kick}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M12 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l72 lab=kick}
C {devices/lab_pin.sym} 180 600 0 0 {name=l73 lab=sense}
C {devices/lab_pin.sym} 220 630 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l76 lab=pg}
C {devices/lab_pin.sym} 620 600 0 0 {name=l77 lab=kick}
C {devices/lab_pin.sym} 660 630 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 660 600 0 1 {name=l79 lab=vss}
T {start-up, off once sense is high} 680 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 600 0 0 {name=M14 W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l81 lab=pg}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l82 lab=current_ok}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l83 lab=vdd}
T {quarter copy of the core current} 1120 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 600 0 0 {name=R2a W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l84 lab=current_ok}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l85 lab=sense1}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l86 lab=vss}
T {about 1.5 V at 10 uA, so half the current still turns M23 on} 1560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 600 0 0 {name=R2b W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 570 0 1 {name=l87 lab=sense1}
C {devices/lab_pin.sym} 1960 630 0 1 {name=l88 lab=sense2}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=R2c W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l90 lab=sense2}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l91 lab=sense3}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R2d W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 770 0 1 {name=l93 lab=sense3}
C {devices/lab_pin.sym} 200 830 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 180 800 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 800 0 0 {name=R3 W=0.35 L=89 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 770 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 640 830 0 1 {name=l97 lab=scaled}
C {devices/lab_pin.sym} 620 800 0 0 {name=l98 lab=vss}
T {R3 to R4 sets the 1.55 V trip} 680 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 800 0 0 {name=R4a W=0.35 L=161.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 770 0 1 {name=l99 lab=scaled}
C {devices/lab_pin.sym} 1080 830 0 1 {name=l100 lab=divider}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 800 0 0 {name=R4b W=0.35 L=161.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l102 lab=divider}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l103 lab=lower}
C {devices/lab_pin.sym} 1500 800 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 800 0 0 {name=R4c W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 770 0 1 {name=l105 lab=lower}
C {devices/lab_pin.sym} 1960 830 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1940 800 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l108 lab=lower}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l109 lab=not_ok}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l111 lab=vss}
T {shorts R4c until ok, about 30 mV of hysteresis} 2440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=R5 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 970 0 1 {name=l112 lab=scaled}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l113 lab=tap_a}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l114 lab=vss}
T {taps lift the comparator input above the emitters} 240 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 1000 0 0 {name=R6 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 970 0 1 {name=l115 lab=tap_a}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l116 lab=emitter_a}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 1000 0 0 {name=R7 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 970 0 1 {name=l118 lab=scaled}
C {devices/lab_pin.sym} 1080 1030 0 1 {name=l119 lab=tap_b}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 1000 0 0 {name=R8 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l121 lab=tap_b}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l122 lab=ptat}
C {devices/lab_pin.sym} 1500 1000 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 1000 0 0 {name=R9 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 970 0 1 {name=l124 lab=ptat}
C {devices/lab_pin.sym} 1960 1030 0 1 {name=l125 lab=emitter_b}
C {devices/lab_pin.sym} 1940 1000 0 0 {name=l126 lab=vss}
T {delta vbe resistor, sets the trip's tempco} 2000 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2400 1000 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l127 lab=emitter_a}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 1200 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l130 lab=emitter_b}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l132 lab=vss}
T {24 units against Q1, so offsets move the trip less} 240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 640 1200 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l133 lab=emitter_b}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1080 1200 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l136 lab=emitter_b}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1520 1200 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1170 0 1 {name=l139 lab=emitter_b}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1540 1230 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1960 1200 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1170 0 1 {name=l142 lab=emitter_b}
C {devices/lab_pin.sym} 1940 1200 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1980 1230 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2400 1200 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l145 lab=emitter_b}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 1400 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l148 lab=emitter_b}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 640 1400 0 0 {name=Q9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l151 lab=emitter_b}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1080 1400 0 0 {name=Q10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l154 lab=emitter_b}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1100 1430 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1520 1400 0 0 {name=Q11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1370 0 1 {name=l157 lab=emitter_b}
C {devices/lab_pin.sym} 1500 1400 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1540 1430 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1960 1400 0 0 {name=Q12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1370 0 1 {name=l160 lab=emitter_b}
C {devices/lab_pin.sym} 1940 1400 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 1980 1430 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2400 1400 0 0 {name=Q13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l163 lab=emitter_b}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 1600 0 0 {name=Q14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l166 lab=emitter_b}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 640 1600 0 0 {name=Q15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l169 lab=emitter_b}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1080 1600 0 0 {name=Q16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l172 lab=emitter_b}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1100 1630 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1520 1600 0 0 {name=Q17 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1570 0 1 {name=l175 lab=emitter_b}
C {devices/lab_pin.sym} 1500 1600 0 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 1540 1630 0 1 {name=l177 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1960 1600 0 0 {name=Q18 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1570 0 1 {name=l178 lab=emitter_b}
C {devices/lab_pin.sym} 1940 1600 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1980 1630 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2400 1600 0 0 {name=Q19 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l181 lab=emitter_b}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l183 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 1800 0 0 {name=Q20 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l184 lab=emitter_b}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 640 1800 0 0 {name=Q21 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l187 lab=emitter_b}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1080 1800 0 0 {name=Q22 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1770 0 1 {name=l190 lab=emitter_b}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1100 1830 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1520 1800 0 0 {name=Q23 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1770 0 1 {name=l193 lab=emitter_b}
C {devices/lab_pin.sym} 1500 1800 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1540 1830 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1960 1800 0 0 {name=Q24 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1770 0 1 {name=l196 lab=emitter_b}
C {devices/lab_pin.sym} 1940 1800 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1980 1830 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2400 1800 0 0 {name=Q25 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l199 lab=emitter_b}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=M15 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l202 lab=tail}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l203 lab=ng}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 2000 0 0 {name=M16 W=16 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 1970 0 1 {name=l206 lab=mirror}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l207 lab=tap_b}
C {devices/lab_pin.sym} 660 2030 0 1 {name=l208 lab=tail}
C {devices/lab_pin.sym} 660 2000 0 1 {name=l209 lab=vss}
T {large lvt pair, the taps part by only 4 mV per 100 mV of supply} 680 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 2000 0 0 {name=M17 W=16 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 1970 0 1 {name=l210 lab=compare}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l211 lab=tap_a}
C {devices/lab_pin.sym} 1100 2030 0 1 {name=l212 lab=tail}
C {devices/lab_pin.sym} 1100 2000 0 1 {name=l213 lab=vss}
T {compare sinks when the load runs out of headroom, so high means ok} 1120 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 2000 0 0 {name=M18 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 1970 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 1500 2000 0 0 {name=l215 lab=mirror}
C {devices/lab_pin.sym} 1540 2030 0 1 {name=l216 lab=mirror}
C {devices/lab_pin.sym} 1540 2000 0 1 {name=l217 lab=vdd}
T {large load, its offset adds to the pair's} 1560 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 2000 0 0 {name=M19 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 1970 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1940 2000 0 0 {name=l219 lab=mirror}
C {devices/lab_pin.sym} 1980 2030 0 1 {name=l220 lab=compare}
C {devices/lab_pin.sym} 1980 2000 0 1 {name=l221 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2000 0 0 {name=M29 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1970 0 1 {name=l222 lab=compare}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l223 lab=kick}
C {devices/lab_pin.sym} 2420 2030 0 1 {name=l224 lab=vss}
C {devices/lab_pin.sym} 2420 2000 0 1 {name=l225 lab=vss}
T {holds compare low until the core runs, so an unbiased comparator reads not ok} 2440 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2200 0 0 {name=M20 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l227 lab=compare}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l228 lab=supply_low}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l229 lab=vdd}
T {M19's current density on an eighth of its gate, for speed} 240 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2200 0 0 {name=M21 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2170 0 1 {name=l230 lab=supply_low}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l231 lab=ng}
C {devices/lab_pin.sym} 660 2230 0 1 {name=l232 lab=vss}
C {devices/lab_pin.sym} 660 2200 0 1 {name=l233 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2200 0 0 {name=M27 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2170 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l235 lab=supply_low}
C {devices/lab_pin.sym} 1100 2230 0 1 {name=l236 lab=supply_ok}
C {devices/lab_pin.sym} 1100 2200 0 1 {name=l237 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2200 0 0 {name=M28 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 2170 0 1 {name=l238 lab=supply_ok}
C {devices/lab_pin.sym} 1500 2200 0 0 {name=l239 lab=supply_low}
C {devices/lab_pin.sym} 1540 2230 0 1 {name=l240 lab=vss}
C {devices/lab_pin.sym} 1540 2200 0 1 {name=l241 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 2200 0 0 {name=R10a W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 2170 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 1960 2230 0 1 {name=l243 lab=pull}
C {devices/lab_pin.sym} 1940 2200 0 0 {name=l244 lab=vss}
T {pull-up holds bias_ok low while nothing is biased} 2000 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 2200 0 0 {name=R10b W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 2170 0 1 {name=l245 lab=pull}
C {devices/lab_pin.sym} 2400 2230 0 1 {name=l246 lab=not_ok}
C {devices/lab_pin.sym} 2380 2200 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l248 lab=not_ok}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l249 lab=supply_ok}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l250 lab=stack}
C {devices/lab_pin.sym} 220 2400 0 1 {name=l251 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 2400 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l252 lab=stack}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l253 lab=current_ok}
C {devices/lab_pin.sym} 660 2430 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 660 2400 0 1 {name=l255 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2400 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2370 0 1 {name=l256 lab=vdd}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l257 lab=not_ok}
C {devices/lab_pin.sym} 1100 2430 0 1 {name=l258 lab=bias_ok}
C {devices/lab_pin.sym} 1100 2400 0 1 {name=l259 lab=vdd}
T {long pmos, at L=0.15 it leaks past the nmos below 0.3 V at 125 C} 1120 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2400 0 0 {name=M25 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 2370 0 1 {name=l260 lab=bias_ok}
C {devices/lab_pin.sym} 1500 2400 0 0 {name=l261 lab=not_ok}
C {devices/lab_pin.sym} 1540 2430 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 1540 2400 0 1 {name=l263 lab=vss}
