v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 300 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 300 -200 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 300 200 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l4 lab=vdd}
T {2x nmos, equal edges} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 220 100 0 0 {name=l8 lab=vss}
T {min l, sharp edges into tspc clock} 240 50 0 0 0.2 0.2 {}
