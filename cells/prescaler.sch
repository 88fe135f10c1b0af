v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=mode}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=rstn}
C {devices/opin.sym} -200 180 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -200 240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=mode}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=modeb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {min size, static} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l5 lab=mode}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l6 lab=modeb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {min size, static} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 lab=rstn}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=rst}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
T {min size, static} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l13 lab=rstn}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l14 lab=rst}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=vss}
T {min size, static} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M5 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l17 lab=rst}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l19 lab=a1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 lab=vdd}
T {static, wide to keep stack fast} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l21 lab=rst}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l22 lab=x1}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l24 lab=vss}
T {holds x1 low, static} 2260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l25 lab=q2}
C {devices/lab_pin.sym} 220 170 0 1 {name=l26 lab=a1}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 lab=f1}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 lab=vdd}
T {wide, four in series} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l29 lab=q1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l30 lab=f1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=b1}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=vdd}
T {as M7, nor stack} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l34 lab=b1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l35 lab=x1}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l36 lab=vdd}
T {as M7, clock next to x1} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M10 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l37 lab=q1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l38 lab=x1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l40 lab=vss}
T {discharge only} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M11 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l41 lab=q2}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l42 lab=x1}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l44 lab=vss}
T {as M10} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M12 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l45 lab=clk}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l47 lab=y1}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l48 lab=vdd}
T {precharge} 2260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M13 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l49 lab=x1}
C {devices/lab_pin.sym} 220 370 0 1 {name=l50 lab=y1}
C {devices/lab_pin.sym} 220 430 0 1 {name=l51 lab=c1}
C {devices/lab_pin.sym} 220 400 0 1 {name=l52 lab=vss}
T {two in series} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M14 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l53 lab=clk}
C {devices/lab_pin.sym} 620 370 0 1 {name=l54 lab=c1}
C {devices/lab_pin.sym} 620 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l56 lab=vss}
T {as M13} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M15 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 400 0 0 {name=l57 lab=y1}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l59 lab=q1}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l60 lab=vdd}
T {sets q1 rise} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M16 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l61 lab=clk}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l62 lab=q1}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l63 lab=e1}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l64 lab=vss}
T {clock next to q1, no charge sharing} 1460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M17 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l65 lab=y1}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l66 lab=e1}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l68 lab=vss}
T {as M16, q1 fall} 1860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=M18 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l69 lab=q1}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l71 lab=q1b}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l72 lab=vdd}
T {light load on q1} 2260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l73 lab=q1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l74 lab=q1b}
C {devices/lab_pin.sym} 220 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l76 lab=vss}
T {half of M18} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M20 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 600 0 0 {name=l77 lab=q1b}
C {devices/lab_pin.sym} 620 570 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 620 630 0 1 {name=l79 lab=q}
C {devices/lab_pin.sym} 620 600 0 1 {name=l80 lab=vdd}
T {drives div2 clock} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M21 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 600 0 0 {name=l81 lab=q1b}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l82 lab=q}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l84 lab=vss}
T {half of M20} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M22 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l85 lab=modeb}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l87 lab=a2}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l88 lab=vdd}
T {three in series, as ff1} 1460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M23 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l89 lab=q1b}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l90 lab=a2}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l91 lab=b2}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l92 lab=vdd}
T {as M22} 1860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=M24 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l93 lab=clk}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l94 lab=b2}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l95 lab=x2}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l96 lab=vdd}
T {as M22, clock next to x2} 2260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M25 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l97 lab=q1b}
C {devices/lab_pin.sym} 220 770 0 1 {name=l98 lab=x2}
C {devices/lab_pin.sym} 220 830 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l100 lab=vss}
T {discharge only} 260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M26 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 800 0 0 {name=l101 lab=modeb}
C {devices/lab_pin.sym} 620 770 0 1 {name=l102 lab=x2}
C {devices/lab_pin.sym} 620 830 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 800 0 1 {name=l104 lab=vss}
T {as M25} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M27 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 800 0 0 {name=l105 lab=clk}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l107 lab=y2}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l108 lab=vdd}
T {precharge} 1060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M28 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l109 lab=x2}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l110 lab=y2}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l111 lab=c2}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l112 lab=vss}
T {two in series, as ff1} 1460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M29 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l113 lab=clk}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l114 lab=c2}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l116 lab=vss}
T {as M28} 1860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=M30 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l117 lab=y2}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l119 lab=q2}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l120 lab=vdd}
T {sets q2 rise} 2260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M31 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l121 lab=clk}
C {devices/lab_pin.sym} 220 970 0 1 {name=l122 lab=q2}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l123 lab=e2}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l124 lab=vss}
T {clock next to q2, no charge sharing} 260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M32 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l125 lab=y2}
C {devices/lab_pin.sym} 620 970 0 1 {name=l126 lab=e2}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l128 lab=vss}
T {as M31, q2 fall} 660 940 0 0 0.2 0.2 {}
