v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=ib_pref}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=i0}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 400 0 0 {name=l43 lab=ib_pref}
C {devices/lab_pin.sym} 740 370 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 740 400 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 740 430 0 1 {name=l46 lab=ib_pref}
T {load for the 10 uA sink} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 400 0 0 {name=l47 lab=ib_pref}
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
C {devices/lab_pin.sym} 740 570 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 740 600 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 740 630 0 1 {name=l70 lab=vr}
T {regulating device, drain to vdd since the pump copies the ring's bias} 760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 600 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l71 lab=gate}
C {devices/lab_pin.sym} 980 630 0 1 {name=l72 lab=vss}
T {dominant pole} 1020 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=R1 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=li1 lab=vdd}
C {devices/lab_pin.sym} 200 1030 0 0 {name=li2 lab=div1}
C {devices/lab_pin.sym} 180 1000 0 0 {name=li3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 330 1000 0 0 {name=R2 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 330 970 0 0 {name=li4 lab=div1}
C {devices/lab_pin.sym} 330 1030 0 0 {name=li5 lab=div2}
C {devices/lab_pin.sym} 310 1000 0 0 {name=li6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 1000 0 0 {name=R3 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 970 0 0 {name=li7 lab=div2}
C {devices/lab_pin.sym} 460 1030 0 0 {name=li8 lab=div3}
C {devices/lab_pin.sym} 440 1000 0 0 {name=li9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 590 1000 0 0 {name=R4 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 590 970 0 0 {name=li10 lab=div3}
C {devices/lab_pin.sym} 590 1030 0 0 {name=li11 lab=div4}
C {devices/lab_pin.sym} 570 1000 0 0 {name=li12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1000 0 0 {name=R5 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 970 0 0 {name=li13 lab=div4}
C {devices/lab_pin.sym} 720 1030 0 0 {name=li14 lab=div5}
C {devices/lab_pin.sym} 700 1000 0 0 {name=li15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 850 1000 0 0 {name=R6 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 850 970 0 0 {name=li16 lab=div5}
C {devices/lab_pin.sym} 850 1030 0 0 {name=li17 lab=div6}
C {devices/lab_pin.sym} 830 1000 0 0 {name=li18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 1000 0 0 {name=R7 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 970 0 0 {name=li19 lab=div6}
C {devices/lab_pin.sym} 980 1030 0 0 {name=li20 lab=vset}
C {devices/lab_pin.sym} 960 1000 0 0 {name=li21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1110 1000 0 0 {name=R8 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1110 970 0 0 {name=li22 lab=vset}
C {devices/lab_pin.sym} 1110 1030 0 0 {name=li23 lab=vss}
C {devices/lab_pin.sym} 1090 1000 0 0 {name=li24 lab=vss}
T {eighth of vdd, headroom for the i0 copy at 1.71 V} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R9 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=li25 lab=vr}
C {devices/lab_pin.sym} 200 1230 0 0 {name=li26 lab=vr1}
C {devices/lab_pin.sym} 180 1200 0 0 {name=li27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 330 1200 0 0 {name=R10 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 330 1170 0 0 {name=li28 lab=vr1}
C {devices/lab_pin.sym} 330 1230 0 0 {name=li29 lab=vr2}
C {devices/lab_pin.sym} 310 1200 0 0 {name=li30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 1200 0 0 {name=R11 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 1170 0 0 {name=li31 lab=vr2}
C {devices/lab_pin.sym} 460 1230 0 0 {name=li32 lab=vr3}
C {devices/lab_pin.sym} 440 1200 0 0 {name=li33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 590 1200 0 0 {name=R12 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 590 1170 0 0 {name=li34 lab=vr3}
C {devices/lab_pin.sym} 590 1230 0 0 {name=li35 lab=vr4}
C {devices/lab_pin.sym} 570 1200 0 0 {name=li36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1200 0 0 {name=R13 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1170 0 0 {name=li37 lab=vr4}
C {devices/lab_pin.sym} 720 1230 0 0 {name=li38 lab=vss}
C {devices/lab_pin.sym} 700 1200 0 0 {name=li39 lab=vss}
T {filter unit, same width and direction} 240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=M8 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 0 {name=li40 lab=i0}
C {devices/lab_pin.sym} 1260 830 0 0 {name=li41 lab=vr0}
C {devices/lab_pin.sym} 1220 800 0 0 {name=li42 lab=gate}
C {devices/lab_pin.sym} 1260 800 0 0 {name=li43 lab=vss}
T {i0 copy, one string of units per 10 uA} 1280 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=R14 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1370 0 0 {name=li44 lab=vr0}
C {devices/lab_pin.sym} 200 1430 0 0 {name=li45 lab=vz0_1}
C {devices/lab_pin.sym} 180 1400 0 0 {name=li46 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 330 1400 0 0 {name=R15 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 330 1370 0 0 {name=li47 lab=vz0_1}
C {devices/lab_pin.sym} 330 1430 0 0 {name=li48 lab=vz0_2}
C {devices/lab_pin.sym} 310 1400 0 0 {name=li49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 1400 0 0 {name=R16 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 1370 0 0 {name=li50 lab=vz0_2}
C {devices/lab_pin.sym} 460 1430 0 0 {name=li51 lab=vz0_3}
C {devices/lab_pin.sym} 440 1400 0 0 {name=li52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 590 1400 0 0 {name=R17 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 590 1370 0 0 {name=li53 lab=vz0_3}
C {devices/lab_pin.sym} 590 1430 0 0 {name=li54 lab=vz0_4}
C {devices/lab_pin.sym} 570 1400 0 0 {name=li55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1400 0 0 {name=R18 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1370 0 0 {name=li56 lab=vz0_4}
C {devices/lab_pin.sym} 720 1430 0 0 {name=li57 lab=vss}
C {devices/lab_pin.sym} 700 1400 0 0 {name=li58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1600 0 0 {name=R19 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1570 0 0 {name=li59 lab=vr0}
C {devices/lab_pin.sym} 200 1630 0 0 {name=li60 lab=vz1_1}
C {devices/lab_pin.sym} 180 1600 0 0 {name=li61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 330 1600 0 0 {name=R20 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 330 1570 0 0 {name=li62 lab=vz1_1}
C {devices/lab_pin.sym} 330 1630 0 0 {name=li63 lab=vz1_2}
C {devices/lab_pin.sym} 310 1600 0 0 {name=li64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 1600 0 0 {name=R21 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 1570 0 0 {name=li65 lab=vz1_2}
C {devices/lab_pin.sym} 460 1630 0 0 {name=li66 lab=vz1_3}
C {devices/lab_pin.sym} 440 1600 0 0 {name=li67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 590 1600 0 0 {name=R22 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 590 1570 0 0 {name=li68 lab=vz1_3}
C {devices/lab_pin.sym} 590 1630 0 0 {name=li69 lab=vz1_4}
C {devices/lab_pin.sym} 570 1600 0 0 {name=li70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1600 0 0 {name=R23 W=1 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1570 0 0 {name=li71 lab=vz1_4}
C {devices/lab_pin.sym} 720 1630 0 0 {name=li72 lab=vss}
C {devices/lab_pin.sym} 700 1600 0 0 {name=li73 lab=vss}
