v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=rstn}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=up}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=upb}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=win_up}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=win_dn}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=xrip W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=ref_b}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=xrin W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=ref}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=ref_b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=vss}
T {min size, light load on ref} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=xrjp W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=ref_b}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l12 lab=ref_t}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=xrjn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=ref_b}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=ref_t}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l16 lab=vss}
T {2x, drives flip-flop clock} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=xfip W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=fb}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l20 lab=fb_b}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=xfin W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=fb}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=fb_b}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l24 lab=vss}
T {min size, light load on fb} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=xfjp W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l25 lab=fb_b}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l28 lab=fb_t}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=xfjn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l29 lab=fb_b}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l30 lab=fb_t}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l32 lab=vss}
T {2x, drives flip-flop clock} 2860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=xuap W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 lab=reset}
C {devices/lab_pin.sym} 20 270 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l36 lab=qu_arm_x}
T {min size, arm node charges while clock low} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=xubp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l37 lab=ref_t}
C {devices/lab_pin.sym} 420 270 0 1 {name=l38 lab=qu_arm_x}
C {devices/lab_pin.sym} 420 300 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 1 {name=l40 lab=qu_arm}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=xuan W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l41 lab=reset}
C {devices/lab_pin.sym} 820 270 0 1 {name=l42 lab=qu_arm}
C {devices/lab_pin.sym} 820 300 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 330 0 1 {name=l44 lab=vss}
T {2x, fast reset of arm node} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=xucp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l45 lab=ref_t}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l48 lab=qu_b}
T {2x, fast set edge} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=xudp W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l49 lab=qu_arm}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l52 lab=qu_b}
T {sized for the minimum pulse} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=xucn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l53 lab=ref_t}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l54 lab=qu_b}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l56 lab=qu_b_x}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=xudn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l57 lab=qu_arm}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l58 lab=qu_b_x}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=xu1p W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l61 lab=qu_b}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l64 lab=qu}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=xu1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l65 lab=qu_b}
C {devices/lab_pin.sym} 20 570 0 1 {name=l66 lab=qu}
C {devices/lab_pin.sym} 20 600 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 630 0 1 {name=l68 lab=vss}
T {3x, drives reset gate, window and upb} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=xu3p W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l69 lab=qu}
C {devices/lab_pin.sym} 420 570 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 1 {name=l72 lab=upb}
T {weaker pmos, aligns upb rise} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=xu3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l73 lab=qu}
C {devices/lab_pin.sym} 820 570 0 1 {name=l74 lab=upb}
C {devices/lab_pin.sym} 820 600 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 630 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=xutn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l78 lab=qu_p}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l80 lab=qu_b}
T {always on, matches one inverter delay} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=xutp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l82 lab=qu_b}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l84 lab=qu_p}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=xu2p W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l85 lab=qu_p}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l88 lab=up}
T {drives pump switch} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=xu2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l89 lab=qu_p}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l90 lab=up}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=xdap W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l93 lab=reset}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l96 lab=qd_arm_x}
T {same as ref side} 2860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=xdbp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l97 lab=fb_t}
C {devices/lab_pin.sym} 20 870 0 1 {name=l98 lab=qd_arm_x}
C {devices/lab_pin.sym} 20 900 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l100 lab=qd_arm}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=xdan W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 900 0 0 {name=l101 lab=reset}
C {devices/lab_pin.sym} 420 870 0 1 {name=l102 lab=qd_arm}
C {devices/lab_pin.sym} 420 900 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 420 930 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=xdcp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 900 0 0 {name=l105 lab=fb_t}
C {devices/lab_pin.sym} 820 870 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 820 900 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 820 930 0 1 {name=l108 lab=qd_b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=xddp W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l109 lab=qd_arm}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l112 lab=qd_b}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=xdcn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l113 lab=fb_t}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l114 lab=qd_b}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l116 lab=qd_b_x}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=xddn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l117 lab=qd_arm}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l118 lab=qd_b_x}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=xd1p W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l121 lab=qd_b}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l124 lab=qd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=xd1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l125 lab=qd_b}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l126 lab=qd}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=xd3p W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l129 lab=qd}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l132 lab=dnb}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=xd3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l133 lab=qd}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l134 lab=dnb}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=xdtn W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l138 lab=qd_p}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l140 lab=qd_b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=xdtp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l142 lab=qd_b}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l144 lab=qd_p}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=xd2p W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l145 lab=qd_p}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l148 lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=xd2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l149 lab=qd_p}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l150 lab=dn}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=xapa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l153 lab=qu}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l156 lab=both_b}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=xapb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l157 lab=qd}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l160 lab=both_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=xana W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l161 lab=qu}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l162 lab=both_b}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l164 lab=xax}
T {2x, fast reset start} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=xanb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l165 lab=qd}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l166 lab=xax}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=xrspa W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l169 lab=both_b}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l172 lab=reset}
T {drives both arm nodes} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=xrspb W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l173 lab=rstn}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l176 lab=reset}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=xrsna W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l177 lab=both_b}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l178 lab=reset}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l180 lab=xrsx}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=xrsnb W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l181 lab=rstn}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l182 lab=xrsx}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=xwrp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l185 lab=rstn}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l188 lab=clear}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=xwrn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l189 lab=rstn}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l190 lab=clear}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l192 lab=vss}
T {min size, static} 2860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=xrw0p W=0.84 L=1.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l193 lab=ref_t}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l196 lab=ref_delay1}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=xrw0n W=0.42 L=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l197 lab=ref_t}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l198 lab=ref_delay1}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l200 lab=vss}
T {long channel, window delay} 460 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=xrw1p W=0.84 L=1.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l201 lab=ref_delay1}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l204 lab=ref_delay2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=xrw1n W=0.42 L=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l205 lab=ref_delay1}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l206 lab=ref_delay2}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l208 lab=vss}
T {long channel, window delay} 1260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=xrw2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l209 lab=ref_delay2}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l212 lab=ref_late_b}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=xrw2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l213 lab=ref_delay2}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l214 lab=ref_late_b}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l216 lab=vss}
T {min size, sharpens sampler clock} 2060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=xrw3p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l217 lab=ref_late_b}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l220 lab=ref_late}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=xrw3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l221 lab=ref_late_b}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l222 lab=ref_late}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=xwumpd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l225 lab=qu}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l228 lab=wu_mp}
T {min size sampler} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=xwumpc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l229 lab=ref_late}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l230 lab=wu_mp}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l232 lab=wu_m}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=xwumnc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l233 lab=ref_late_b}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l234 lab=wu_m}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l236 lab=wu_mn}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=xwumnd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l237 lab=qu}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l238 lab=wu_mn}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l240 lab=wu_mr}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=xwumnr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l241 lab=rstn}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l242 lab=wu_mr}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=xwumpr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l245 lab=rstn}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l248 lab=wu_m}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2100 0 0 {name=xwuspd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l249 lab=wu_m}
C {devices/lab_pin.sym} 2420 2070 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 2420 2100 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 2420 2130 0 1 {name=l252 lab=wu_sp}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2100 0 0 {name=xwuspc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2100 0 0 {name=l253 lab=ref_late_b}
C {devices/lab_pin.sym} 2820 2070 0 1 {name=l254 lab=wu_sp}
C {devices/lab_pin.sym} 2820 2100 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 2820 2130 0 1 {name=l256 lab=win_up}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=xwusnc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l257 lab=ref_late}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l258 lab=win_up}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l260 lab=wu_sn}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=xwusnd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l261 lab=wu_m}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l262 lab=wu_sn}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=xwusnr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l265 lab=clear}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l266 lab=win_up}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=xfw0p W=0.84 L=1.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l269 lab=fb_t}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l272 lab=fb_delay1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=xfw0n W=0.42 L=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l273 lab=fb_t}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l274 lab=fb_delay1}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l276 lab=vss}
T {long channel, window delay} 1660 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=xfw1p W=0.84 L=1.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l277 lab=fb_delay1}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l280 lab=fb_delay2}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=xfw1n W=0.42 L=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l281 lab=fb_delay1}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l282 lab=fb_delay2}
C {devices/lab_pin.sym} 2420 2400 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 2420 2430 0 1 {name=l284 lab=vss}
T {long channel, window delay} 2460 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2400 0 0 {name=xfw2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l285 lab=fb_delay2}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=l288 lab=fb_late_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=xfw2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l289 lab=fb_delay2}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l290 lab=fb_late_b}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l292 lab=vss}
T {min size, sharpens sampler clock} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=xfw3p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l293 lab=fb_late_b}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l294 lab=vdd}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l296 lab=fb_late}
C {sky130_fd_pr/nfet_01v8.sym} 800 2700 0 0 {name=xfw3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l297 lab=fb_late_b}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l298 lab=fb_late}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2700 0 0 {name=xwdmpd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l301 lab=qd}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l304 lab=wd_mp}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2700 0 0 {name=xwdmpc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l305 lab=fb_late}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l306 lab=wd_mp}
C {devices/lab_pin.sym} 1620 2700 0 1 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 1620 2730 0 1 {name=l308 lab=wd_m}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2700 0 0 {name=xwdmnc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l309 lab=fb_late_b}
C {devices/lab_pin.sym} 2020 2670 0 1 {name=l310 lab=wd_m}
C {devices/lab_pin.sym} 2020 2700 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 2020 2730 0 1 {name=l312 lab=wd_mn}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2700 0 0 {name=xwdmnd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 2700 0 0 {name=l313 lab=qd}
C {devices/lab_pin.sym} 2420 2670 0 1 {name=l314 lab=wd_mn}
C {devices/lab_pin.sym} 2420 2700 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 2420 2730 0 1 {name=l316 lab=wd_mr}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2700 0 0 {name=xwdmnr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2700 0 0 {name=l317 lab=rstn}
C {devices/lab_pin.sym} 2820 2670 0 1 {name=l318 lab=wd_mr}
C {devices/lab_pin.sym} 2820 2700 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 2820 2730 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=xwdmpr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l321 lab=rstn}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l324 lab=wd_m}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=xwdspd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l325 lab=wd_m}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l326 lab=vdd}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l328 lab=wd_sp}
C {sky130_fd_pr/pfet_01v8.sym} 800 3000 0 0 {name=xwdspc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l329 lab=fb_late_b}
C {devices/lab_pin.sym} 820 2970 0 1 {name=l330 lab=wd_sp}
C {devices/lab_pin.sym} 820 3000 0 1 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 820 3030 0 1 {name=l332 lab=win_dn}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=xwdsnc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l333 lab=fb_late}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l334 lab=win_dn}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l335 lab=vss}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l336 lab=wd_sn}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3000 0 0 {name=xwdsnd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l337 lab=wd_m}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l338 lab=wd_sn}
C {devices/lab_pin.sym} 1620 3000 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3000 0 0 {name=xwdsnr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l341 lab=clear}
C {devices/lab_pin.sym} 2020 2970 0 1 {name=l342 lab=win_dn}
C {devices/lab_pin.sym} 2020 3000 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 2020 3030 0 1 {name=l344 lab=vss}
