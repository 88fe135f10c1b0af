v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=iout}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=div1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
T {quarter of vdd, 3 uA} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=R2 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l4 lab=div1}
C {devices/lab_pin.sym} 460 30 0 1 {name=l5 lab=div2}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R3 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 lab=div2}
C {devices/lab_pin.sym} 720 30 0 1 {name=l8 lab=vset}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=R4 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l10 lab=vset}
C {devices/lab_pin.sym} 980 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=R5 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 lab=vr}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l14 lab=vr1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l15 lab=vss}
T {filter unit, same width and direction} 1280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R6 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l16 lab=vr1}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l17 lab=vr2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R7 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l19 lab=vr2}
C {devices/lab_pin.sym} 200 230 0 1 {name=l20 lab=vr3}
C {devices/lab_pin.sym} 180 200 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=R8 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 170 0 1 {name=l22 lab=vr3}
C {devices/lab_pin.sym} 460 230 0 1 {name=l23 lab=vr4}
C {devices/lab_pin.sym} 440 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=R9 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 170 0 1 {name=l25 lab=vr4}
C {devices/lab_pin.sym} 720 230 0 1 {name=l26 lab=vr5}
C {devices/lab_pin.sym} 700 200 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=R10 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 170 0 1 {name=l28 lab=vr5}
C {devices/lab_pin.sym} 980 230 0 1 {name=l29 lab=vr6}
C {devices/lab_pin.sym} 960 200 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 200 0 0 {name=R11 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l31 lab=vr6}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l32 lab=vr7}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=R12 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l34 lab=vr7}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l35 lab=vr8}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R13 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l37 lab=vr8}
C {devices/lab_pin.sym} 200 430 0 1 {name=l38 lab=vr9}
C {devices/lab_pin.sym} 180 400 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 400 0 0 {name=R14 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 370 0 1 {name=l40 lab=vr9}
C {devices/lab_pin.sym} 460 430 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 440 400 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 400 0 0 {name=l43 lab=ibias}
C {devices/lab_pin.sym} 740 370 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 740 400 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 740 430 0 1 {name=l46 lab=ibias}
T {load for the 10 uA sink} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 400 0 0 {name=l47 lab=ibias}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l50 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l51 lab=vset}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l52 lab=tail}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l54 lab=mirror}
T {long pair, low offset} 1280 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l55 lab=vr}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l56 lab=tail}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l58 lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l59 lab=mirror}
C {devices/lab_pin.sym} 220 570 0 1 {name=l60 lab=mirror}
C {devices/lab_pin.sym} 220 600 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 220 630 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 600 0 0 {name=l63 lab=mirror}
C {devices/lab_pin.sym} 480 570 0 1 {name=l64 lab=gate}
C {devices/lab_pin.sym} 480 600 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 480 630 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 600 0 0 {name=l67 lab=gate}
C {devices/lab_pin.sym} 740 570 0 1 {name=l68 lab=iout}
C {devices/lab_pin.sym} 740 600 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 740 630 0 1 {name=l70 lab=vr}
T {output, headroom at 1.71 V} 760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 600 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l71 lab=gate}
C {devices/lab_pin.sym} 980 630 0 1 {name=l72 lab=vss}
T {dominant pole} 1020 580 0 0 0.2 0.2 {}
