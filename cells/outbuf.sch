v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=rstn}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=xip W=2.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=inb}
T {pmos centres threshold on ring swing, at twice min for matching} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=xin W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=inb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=vss}
T {twice min nmos: the trip point offset on the slow ring edge set the phase spacing spread} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=xcp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=inb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l12 lab=cb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=xcn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=inb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=cb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l16 lab=vss}
T {min size, second clock phase} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=xrp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=rstn}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l20 lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=xrn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=rstn}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=rst}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l24 lab=vss}
T {min size, static} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=xf1mpd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l28 lab=f1mp}
T {min size clocked inverters} 2460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=xf1mpc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l29 lab=cb}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l30 lab=f1mp}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l32 lab=f1m}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=xf1mnc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 lab=inb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l34 lab=f1m}
C {devices/lab_pin.sym} 20 300 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 330 0 1 {name=l36 lab=f1mn}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=xf1mnd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 420 270 0 1 {name=l38 lab=f1mn}
C {devices/lab_pin.sym} 420 300 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 330 0 1 {name=l40 lab=f1mr}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=xf1mnr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l41 lab=rstn}
C {devices/lab_pin.sym} 820 270 0 1 {name=l42 lab=f1mr}
C {devices/lab_pin.sym} 820 300 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 330 0 1 {name=l44 lab=vss}
T {opens pull-down in reset} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=xf1mpr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l45 lab=rstn}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l48 lab=f1m}
T {static clear} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=xf1spd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l49 lab=f1m}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l52 lab=f1sp}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=xf1spc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l53 lab=inb}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l54 lab=f1sp}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l56 lab=e1}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=xf1snc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l57 lab=cb}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l58 lab=e1}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l60 lab=f1sn}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=xf1snd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l61 lab=f1m}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l62 lab=f1sn}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=xf1snr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l65 lab=rst}
C {devices/lab_pin.sym} 20 570 0 1 {name=l66 lab=e1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 630 0 1 {name=l68 lab=vss}
T {static clear} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=xf2mpd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l69 lab=e1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 1 {name=l72 lab=f2mp}
T {min size, second stage settles metastability} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=xf2mpc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l73 lab=cb}
C {devices/lab_pin.sym} 820 570 0 1 {name=l74 lab=f2mp}
C {devices/lab_pin.sym} 820 600 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 820 630 0 1 {name=l76 lab=f2m}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=xf2mnc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l77 lab=inb}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l78 lab=f2m}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l80 lab=f2mn}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=xf2mnd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l81 lab=e1}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l82 lab=f2mn}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=xf2mpr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l85 lab=rstn}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l88 lab=f2m}
T {static clear} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=xf2spd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l89 lab=f2m}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l92 lab=f2sp}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=xf2spc W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l93 lab=inb}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l94 lab=f2sp}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l96 lab=e2}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=xf2snc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l97 lab=cb}
C {devices/lab_pin.sym} 20 870 0 1 {name=l98 lab=e2}
C {devices/lab_pin.sym} 20 900 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 930 0 1 {name=l100 lab=f2sn}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=xf2snd W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 900 0 0 {name=l101 lab=f2m}
C {devices/lab_pin.sym} 420 870 0 1 {name=l102 lab=f2sn}
C {devices/lab_pin.sym} 420 900 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 420 930 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=xf2snr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 900 0 0 {name=l105 lab=rst}
C {devices/lab_pin.sym} 820 870 0 1 {name=l106 lab=e2}
C {devices/lab_pin.sym} 820 900 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 930 0 1 {name=l108 lab=vss}
T {static clear} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=xgpa W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l109 lab=inb}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l112 lab=nb}
T {stacked nmos, drives output stage} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=xgpb W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l113 lab=e2}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l116 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=xgna W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l117 lab=inb}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l118 lab=nb}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l120 lab=xgx}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=xgnb W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l121 lab=e2}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l122 lab=xgx}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=xop W=12 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l125 lab=nb}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l128 lab=out}
T {2x nmos, sets rise edge} 2860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=xon W=4.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l129 lab=nb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l130 lab=out}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l132 lab=vss}
T {sets fall edge into 60 fF} 60 1140 0 0 0.2 0.2 {}
