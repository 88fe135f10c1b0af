v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=preset}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=rmid1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
T {4.4 k unit, same as pumpref} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=R2 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l4 lab=rmid1}
C {devices/lab_pin.sym} 460 30 0 1 {name=l5 lab=rmid2}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R3 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 lab=rmid2}
C {devices/lab_pin.sym} 720 30 0 1 {name=l8 lab=rmid3}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=R4 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l10 lab=rmid3}
C {devices/lab_pin.sym} 980 30 0 1 {name=l11 lab=vc1}
C {devices/lab_pin.sym} 960 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 0 0 0 {name=C1 W=28.35 L=28.35 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 lab=vc1}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l14 lab=vss}
T {16 units of 1.62 pF} 1280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C2 W=28.35 L=28.35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l15 lab=vctrl}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l16 lab=vss}
T {one unit} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l17 lab=preset}
C {devices/lab_pin.sym} 220 170 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 220 230 0 1 {name=l20 lab=presetb}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 200 0 0 {name=l21 lab=preset}
C {devices/lab_pin.sym} 480 170 0 1 {name=l22 lab=presetb}
C {devices/lab_pin.sym} 480 200 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 480 230 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=R5 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 720 230 0 1 {name=l26 lab=vref}
C {devices/lab_pin.sym} 700 200 0 0 {name=l27 lab=vss}
T {about 140 k, 6 uA divider} 760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=R6 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 170 0 1 {name=l28 lab=vref}
C {devices/lab_pin.sym} 980 230 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 960 200 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=M3 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l34 lab=ibias}
T {load for the 10 uA sink} 1280 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M4 W=2 L=1 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l38 lab=tailin}
T {40 uA tail reference} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l39 lab=preset}
C {devices/lab_pin.sym} 220 370 0 1 {name=l40 lab=nb}
C {devices/lab_pin.sym} 220 400 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 220 430 0 1 {name=l42 lab=tailin}
T {enable, low vt and wide: its source sits a vgs up, which starved the tail at ss -40 C} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 400 0 0 {name=l43 lab=presetb}
C {devices/lab_pin.sym} 480 370 0 1 {name=l44 lab=nb}
C {devices/lab_pin.sym} 480 400 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 480 430 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 400 0 0 {name=l47 lab=nb}
C {devices/lab_pin.sym} 740 370 0 1 {name=l48 lab=nb}
C {devices/lab_pin.sym} 740 400 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 740 430 0 1 {name=l50 lab=vss}
T {long, tail mirror} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 400 0 0 {name=l51 lab=nb}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l52 lab=tail}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l56 lab=da}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l58 lab=tail}
T {input pair, out on the sink side} 1280 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l59 lab=vref}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l60 lab=db}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l62 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l63 lab=da}
C {devices/lab_pin.sym} 220 570 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 1 {name=l66 lab=da}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=M12 W=2 L=0.5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 600 0 0 {name=l67 lab=da}
C {devices/lab_pin.sym} 480 570 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 480 600 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 480 630 0 1 {name=l70 lab=x}
T {10x mirror, slews 27 pF} 500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 600 0 0 {name=l71 lab=db}
C {devices/lab_pin.sym} 740 570 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 740 600 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 740 630 0 1 {name=l74 lab=db}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=M14 W=2 L=0.5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 600 0 0 {name=l75 lab=db}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l78 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=M15 W=1 L=0.5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l79 lab=x}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l80 lab=x}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M16 W=1 L=0.5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l83 lab=x}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l84 lab=out}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=M17 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l87 lab=preset}
C {devices/lab_pin.sym} 220 770 0 1 {name=l88 lab=vctrl}
C {devices/lab_pin.sym} 220 800 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 220 830 0 1 {name=l90 lab=out}
T {low vt, 200 ohm at 0.9 V against body effect} 240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 800 0 0 {name=M18 W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 800 0 0 {name=l91 lab=presetb}
C {devices/lab_pin.sym} 480 770 0 1 {name=l92 lab=out}
C {devices/lab_pin.sym} 480 800 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 480 830 0 1 {name=l94 lab=vctrl}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 800 0 0 {name=M19 W=10 L=0.15 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 800 0 0 {name=l95 lab=preset}
C {devices/lab_pin.sym} 740 770 0 1 {name=l96 lab=vc1}
C {devices/lab_pin.sym} 740 800 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 740 830 0 1 {name=l98 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 800 0 0 {name=M20 W=20 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 800 0 0 {name=l99 lab=presetb}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l100 lab=out}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l102 lab=vc1}
T {twice the vctrl switch, carries C1} 1020 780 0 0 0.2 0.2 {}
