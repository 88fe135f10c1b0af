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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=xip W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=inb}
T {pmos centres threshold on ring swing} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=xin W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=inb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=vss}
T {min nmos, small input load} 460 -60 0 0 0.2 0.2 {}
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
T {min size, clock only} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=xdp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=cb}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l20 lab=c}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=xdn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=cb}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=c}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l24 lab=vss}
T {min size, clock only} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=xrp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l25 lab=rstn}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l28 lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=xrn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l29 lab=rstn}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l30 lab=rst}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l32 lab=vss}
T {min size, static} 2860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=xf1tmn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 lab=c}
C {devices/lab_pin.sym} 20 270 0 1 {name=l34 lab=xf1m1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 330 0 1 {name=l36 lab=en}
T {min size retimer} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=xf1tmp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l37 lab=cb}
C {devices/lab_pin.sym} 420 270 0 1 {name=l38 lab=en}
C {devices/lab_pin.sym} 420 300 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 1 {name=l40 lab=xf1m1}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=xf1gmpa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l41 lab=xf1m1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 820 330 0 1 {name=l44 lab=xf1m2}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=xf1gmpb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l45 lab=rstn}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l48 lab=xf1m2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=xf1gmna W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l49 lab=xf1m1}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l50 lab=xf1m2}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l52 lab=xf1gmx}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=xf1gmnb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l53 lab=rstn}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l54 lab=xf1gmx}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=xf1fmp W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l57 lab=xf1m2}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l60 lab=xf1m2b}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=xf1fmn W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l61 lab=xf1m2}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l62 lab=xf1m2b}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=xf1tmfn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l65 lab=cb}
C {devices/lab_pin.sym} 20 570 0 1 {name=l66 lab=xf1m1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 630 0 1 {name=l68 lab=xf1m2b}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=xf1tmfp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l69 lab=c}
C {devices/lab_pin.sym} 420 570 0 1 {name=l70 lab=xf1m2b}
C {devices/lab_pin.sym} 420 600 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 1 {name=l72 lab=xf1m1}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=xf1tsn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l73 lab=cb}
C {devices/lab_pin.sym} 820 570 0 1 {name=l74 lab=xf1s1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 630 0 1 {name=l76 lab=xf1m2}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=xf1tsp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l77 lab=c}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l78 lab=xf1m2}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l80 lab=xf1s1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=xf1gspa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l81 lab=xf1s1}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l84 lab=xf1gsx}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=xf1gspb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l85 lab=rst}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l86 lab=xf1gsx}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l88 lab=e1}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=xf1gsna W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l89 lab=xf1s1}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l90 lab=e1}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=xf1gsnb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l93 lab=rst}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l94 lab=e1}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=xf1fsp W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l97 lab=e1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l100 lab=xf1qb}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=xf1fsn W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 900 0 0 {name=l101 lab=e1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l102 lab=xf1qb}
C {devices/lab_pin.sym} 420 900 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 420 930 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=xf1tsfn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 900 0 0 {name=l105 lab=c}
C {devices/lab_pin.sym} 820 870 0 1 {name=l106 lab=xf1s1}
C {devices/lab_pin.sym} 820 900 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 930 0 1 {name=l108 lab=xf1qb}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=xf1tsfp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l109 lab=cb}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l110 lab=xf1qb}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l112 lab=xf1s1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=xf2tmn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l113 lab=c}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l114 lab=xf2m1}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l116 lab=e1}
T {min size, second stage resolves metastability} 1660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=xf2tmp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l117 lab=cb}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l118 lab=e1}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l120 lab=xf2m1}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=xf2gmpa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l121 lab=xf2m1}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l124 lab=xf2m2}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=xf2gmpb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l125 lab=rstn}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l128 lab=xf2m2}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=xf2gmna W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l129 lab=xf2m1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l130 lab=xf2m2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l132 lab=xf2gmx}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=xf2gmnb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l133 lab=rstn}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l134 lab=xf2gmx}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=xf2fmp W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l137 lab=xf2m2}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l140 lab=xf2m2b}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=xf2fmn W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l141 lab=xf2m2}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l142 lab=xf2m2b}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=xf2tmfn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l145 lab=cb}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l146 lab=xf2m1}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l148 lab=xf2m2b}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=xf2tmfp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l149 lab=c}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l150 lab=xf2m2b}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l152 lab=xf2m1}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=xf2tsn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l153 lab=cb}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l154 lab=xf2s1}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l156 lab=xf2m2}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=xf2tsp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l157 lab=c}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l158 lab=xf2m2}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l160 lab=xf2s1}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=xf2gspa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l161 lab=xf2s1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l164 lab=xf2gsx}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=xf2gspb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l165 lab=rst}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l166 lab=xf2gsx}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l168 lab=e2}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=xf2gsna W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l169 lab=xf2s1}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l170 lab=e2}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=xf2gsnb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l173 lab=rst}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l174 lab=e2}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=xf2fsp W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l177 lab=e2}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l180 lab=xf2qb}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=xf2fsn W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l181 lab=e2}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l182 lab=xf2qb}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=xf2tsfn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l185 lab=c}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l186 lab=xf2s1}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l188 lab=xf2qb}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1500 0 0 {name=xf2tsfp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l189 lab=cb}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l190 lab=xf2qb}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l192 lab=xf2s1}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=xgpa W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l193 lab=inb}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l196 lab=nb}
T {stacked nmos, drives output stage} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=xgpb W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l197 lab=e2}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l200 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=xgna W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l201 lab=inb}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l202 lab=nb}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l204 lab=xgx}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=xgnb W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l205 lab=e2}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l206 lab=xgx}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=xop W=12 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l209 lab=nb}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l212 lab=out}
T {2x nmos, sets rise edge} 1660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=xon W=4.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l213 lab=nb}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l214 lab=out}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l216 lab=vss}
T {sets fall edge into 60 fF} 2060 1740 0 0 0.2 0.2 {}
