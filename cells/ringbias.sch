v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ib_ring}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=i0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=preset}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=icp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=nbias}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=pbias}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {starving bias, i0 share plus v-to-i} 0 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=lb1 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=lb2 lab=ib_ring}
C {devices/lab_pin.sym} -20 -100 0 0 {name=lb3 lab=ib_ring}
C {devices/lab_pin.sym} 20 -100 0 0 {name=lb4 lab=vdd}
T {ib_ring load only, no bias taken from it} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M2 W=32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=lb5 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 0 {name=lb6 lab=i0m}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lb7 lab=i0}
C {devices/lab_pin.sym} 220 -100 0 0 {name=lb8 lab=vdd}
T {i0 diode, two in series, over a tenth of m7's area at m7's l} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=R2 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=lb9 lab=i0}
C {devices/lab_pin.sym} 400 -70 0 0 {name=lb10 lab=lp1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=lb11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -100 0 0 {name=R3 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -130 0 0 {name=lb12 lab=lp1}
C {devices/lab_pin.sym} 500 -70 0 0 {name=lb13 lab=lp2}
C {devices/lab_pin.sym} 480 -100 0 0 {name=lb14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=R4 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=lb15 lab=lp2}
C {devices/lab_pin.sym} 600 -70 0 0 {name=lb16 lab=lp3}
C {devices/lab_pin.sym} 580 -100 0 0 {name=lb17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=R5 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -130 0 0 {name=lb18 lab=lp3}
C {devices/lab_pin.sym} 700 -70 0 0 {name=lb19 lab=lp4}
C {devices/lab_pin.sym} 680 -100 0 0 {name=lb20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -100 0 0 {name=R6 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -130 0 0 {name=lb21 lab=lp4}
C {devices/lab_pin.sym} 800 -70 0 0 {name=lb22 lab=lp5}
C {devices/lab_pin.sym} 780 -100 0 0 {name=lb23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=R7 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=lb24 lab=lp5}
C {devices/lab_pin.sym} 900 -70 0 0 {name=lb25 lab=lp6}
C {devices/lab_pin.sym} 880 -100 0 0 {name=lb26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=R8 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=lb27 lab=lp6}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=lb28 lab=lp7}
C {devices/lab_pin.sym} 980 -100 0 0 {name=lb29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -100 0 0 {name=R9 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=lb30 lab=lp7}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=lb31 lab=lp8}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=lb32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -100 0 0 {name=R10 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=lb33 lab=lp8}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=lb34 lab=lp9}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=lb35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -100 0 0 {name=R11 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=lb36 lab=lp9}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=lb37 lab=lp10}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=lb38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 50 0 0 {name=R12 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 20 0 0 {name=lb39 lab=lp10}
C {devices/lab_pin.sym} 400 80 0 0 {name=lb40 lab=lp11}
C {devices/lab_pin.sym} 380 50 0 0 {name=lb41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 50 0 0 {name=R13 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 20 0 0 {name=lb42 lab=lp11}
C {devices/lab_pin.sym} 500 80 0 0 {name=lb43 lab=lp12}
C {devices/lab_pin.sym} 480 50 0 0 {name=lb44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 50 0 0 {name=R14 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 20 0 0 {name=lb45 lab=lp12}
C {devices/lab_pin.sym} 600 80 0 0 {name=lb46 lab=lp13}
C {devices/lab_pin.sym} 580 50 0 0 {name=lb47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 50 0 0 {name=R15 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 20 0 0 {name=lb48 lab=lp13}
C {devices/lab_pin.sym} 700 80 0 0 {name=lb49 lab=lp14}
C {devices/lab_pin.sym} 680 50 0 0 {name=lb50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 50 0 0 {name=R16 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 20 0 0 {name=lb51 lab=lp14}
C {devices/lab_pin.sym} 800 80 0 0 {name=lb52 lab=lp15}
C {devices/lab_pin.sym} 780 50 0 0 {name=lb53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 50 0 0 {name=R17 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 20 0 0 {name=lb54 lab=lp15}
C {devices/lab_pin.sym} 900 80 0 0 {name=lb55 lab=lp16}
C {devices/lab_pin.sym} 880 50 0 0 {name=lb56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 50 0 0 {name=R18 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 20 0 0 {name=lb57 lab=lp16}
C {devices/lab_pin.sym} 1000 80 0 0 {name=lb58 lab=lp17}
C {devices/lab_pin.sym} 980 50 0 0 {name=lb59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 50 0 0 {name=R19 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 20 0 0 {name=lb60 lab=lp17}
C {devices/lab_pin.sym} 1100 80 0 0 {name=lb61 lab=lp18}
C {devices/lab_pin.sym} 1080 50 0 0 {name=lb62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 50 0 0 {name=R20 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 20 0 0 {name=lb63 lab=lp18}
C {devices/lab_pin.sym} 1200 80 0 0 {name=lb64 lab=lp19}
C {devices/lab_pin.sym} 1180 50 0 0 {name=lb65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 50 0 0 {name=R21 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 20 0 0 {name=lb66 lab=lp19}
C {devices/lab_pin.sym} 1300 80 0 0 {name=lb67 lab=lp20}
C {devices/lab_pin.sym} 1280 50 0 0 {name=lb68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R22 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=lb69 lab=lp20}
C {devices/lab_pin.sym} 400 230 0 0 {name=lb70 lab=lp21}
C {devices/lab_pin.sym} 380 200 0 0 {name=lb71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=R23 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=lb72 lab=lp21}
C {devices/lab_pin.sym} 500 230 0 0 {name=lb73 lab=lp22}
C {devices/lab_pin.sym} 480 200 0 0 {name=lb74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R24 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=lb75 lab=lp22}
C {devices/lab_pin.sym} 600 230 0 0 {name=lb76 lab=lp23}
C {devices/lab_pin.sym} 580 200 0 0 {name=lb77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=R25 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=lb78 lab=lp23}
C {devices/lab_pin.sym} 700 230 0 0 {name=lb79 lab=lp24}
C {devices/lab_pin.sym} 680 200 0 0 {name=lb80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R26 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=lb81 lab=lp24}
C {devices/lab_pin.sym} 800 230 0 0 {name=lb82 lab=lp25}
C {devices/lab_pin.sym} 780 200 0 0 {name=lb83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=R27 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=lb84 lab=lp25}
C {devices/lab_pin.sym} 900 230 0 0 {name=lb85 lab=lp26}
C {devices/lab_pin.sym} 880 200 0 0 {name=lb86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R28 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=lb87 lab=lp26}
C {devices/lab_pin.sym} 1000 230 0 0 {name=lb88 lab=lp27}
C {devices/lab_pin.sym} 980 200 0 0 {name=lb89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 200 0 0 {name=R29 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=lb90 lab=lp27}
C {devices/lab_pin.sym} 1100 230 0 0 {name=lb91 lab=lp28}
C {devices/lab_pin.sym} 1080 200 0 0 {name=lb92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R30 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=lb93 lab=lp28}
C {devices/lab_pin.sym} 1200 230 0 0 {name=lb94 lab=lp29}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lb95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=R31 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=lb96 lab=lp29}
C {devices/lab_pin.sym} 1300 230 0 0 {name=lb97 lab=i0f}
C {devices/lab_pin.sym} 1280 200 0 0 {name=lb98 lab=vss}
T {low-pass near 10 kHz, 4.1 M and 3.2 pF} 440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=C121 W=28.35 L=28.35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=lb99 lab=i0f}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=lb100 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=C122 W=28.35 L=28.35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=lb101 lab=i0f}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=lb102 lab=vdd}
T {to vdd, the source side of M7} 1540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=lb103 lab=i0}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=lb104 lab=i0f}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=lb105 lab=presetb}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=lb106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=lb107 lab=i0}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=lb108 lab=i0f}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=lb109 lab=preset}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=lb110 lab=vss}
T {bypass while preset is high} 1740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=lb111 lab=vdd}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=lb112 lab=presetb}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=lb113 lab=preset}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=lb114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=lb115 lab=presetb}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=lb116 lab=vss}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=lb117 lab=preset}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=lb118 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -100 0 0 {name=M7 W=236 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -130 0 0 {name=lb119 lab=vdd}
C {devices/lab_pin.sym} 2520 -70 0 0 {name=lb120 lab=nbias}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=lb121 lab=i0f}
C {devices/lab_pin.sym} 2520 -100 0 0 {name=lb122 lab=vdd}
T {i0 share, 17x i0, set against the stacked diode} 2540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=M8 W=80 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=lb123 lab=pvi}
C {devices/lab_pin.sym} 720 330 0 0 {name=lb124 lab=deg}
C {devices/lab_pin.sym} 680 300 0 0 {name=lb125 lab=vctrl}
C {devices/lab_pin.sym} 720 300 0 0 {name=lb126 lab=vss}
T {v-to-i, low vt and wide for gm r above 5} 740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R1 W=1 L=10.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=lb127 lab=deg}
C {devices/lab_pin.sym} 900 330 0 0 {name=lb128 lab=deg1}
C {devices/lab_pin.sym} 880 300 0 0 {name=lb129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=R32 W=1 L=10.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=lb130 lab=deg1}
C {devices/lab_pin.sym} 1000 330 0 0 {name=lb131 lab=deg2}
C {devices/lab_pin.sym} 980 300 0 0 {name=lb132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 300 0 0 {name=R33 W=1 L=10.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=lb133 lab=deg2}
C {devices/lab_pin.sym} 1100 330 0 0 {name=lb134 lab=vss}
C {devices/lab_pin.sym} 1080 300 0 0 {name=lb135 lab=vss}
T {11 k, width of the filter resistor} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=M9 W=30 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=lb136 lab=vdd}
C {devices/lab_pin.sym} 1320 330 0 0 {name=lb137 lab=pvi}
C {devices/lab_pin.sym} 1280 300 0 0 {name=lb138 lab=pvi}
C {devices/lab_pin.sym} 1320 300 0 0 {name=lb139 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=M10 W=216 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=lb140 lab=vdd}
C {devices/lab_pin.sym} 1520 330 0 0 {name=lb141 lab=nbias}
C {devices/lab_pin.sym} 1480 300 0 0 {name=lb142 lab=pvi}
C {devices/lab_pin.sym} 1520 300 0 0 {name=lb143 lab=vdd}
T {low vt for headroom at vctrl 1.3 V, 7.2x to hold kvco/f with the long feet, diode wide against its flicker} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M11 W=26.2 L=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=lb144 lab=nbias}
C {devices/lab_pin.sym} 1720 330 0 0 {name=lb145 lab=vss}
C {devices/lab_pin.sym} 1680 300 0 0 {name=lb146 lab=nbias}
C {devices/lab_pin.sym} 1720 300 0 0 {name=lb147 lab=vss}
T {nbias diode, a tenth of the feet and m12, long l against the flicker all four stages share, 26.2 so that the feet run at 1.83x to pay for the holds' capacitance} 1740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M12 W=28.8 L=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=lb148 lab=pbias}
C {devices/lab_pin.sym} 1920 330 0 0 {name=lb149 lab=vss}
C {devices/lab_pin.sym} 1880 300 0 0 {name=lb150 lab=nbias}
C {devices/lab_pin.sym} 1920 300 0 0 {name=lb151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M13 W=86.4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=lb152 lab=vdd}
C {devices/lab_pin.sym} 2120 330 0 0 {name=lb153 lab=pbias}
C {devices/lab_pin.sym} 2080 300 0 0 {name=lb154 lab=pbias}
C {devices/lab_pin.sym} 2120 300 0 0 {name=lb155 lab=vdd}
T {pbias diode, a tenth of the heads, m12 at 1.1x of the nbias diode so heads and feet match} 2140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 30 0 0 {name=M114 W=32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1001 lab=i0m}
C {devices/lab_pin.sym} 220 60 0 0 {name=l1002 lab=i0}
C {devices/lab_pin.sym} 180 30 0 0 {name=l1003 lab=i0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1004 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M14 W=5.24 L=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 0 {name=lb156 lab=icp}
C {devices/lab_pin.sym} 2320 330 0 0 {name=lb157 lab=vss}
C {devices/lab_pin.sym} 2280 300 0 0 {name=lb158 lab=nbias}
C {devices/lab_pin.sym} 2320 300 0 0 {name=lb159 lab=vss}
T {pump unit copy, a fifth of the nbias diode at its l and wide enough that its ratio holds over corners} 2340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 300 0 0 {name=M16 W=36.5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 0 {name=lb160 lab=vdd}
C {devices/lab_pin.sym} 2520 330 0 0 {name=lb161 lab=icp}
C {devices/lab_pin.sym} 2480 300 0 0 {name=lb162 lab=i0f}
C {devices/lab_pin.sym} 2520 300 0 0 {name=lb163 lab=vdd}
T {takes back 0.77 of the copy's i0 share, m7's width over 6.5: the ring's kvco/f falls faster with current than the copy rises, so the pump follows mostly the converter's share} 2540 250 0 0 0.2 0.2 {}
