outbuf enable, reset and load check at 750 MHz

.include build/corners/tt_027C_1v80.spice
.include build/netlist/outbuf.spice

.param period=1.3333n
.param step={period/32}
.param gap={8*period+step}
.param t0=60n

vdd vdd 0 {vdd}
vddbuf vddbuf 0 {vdd}
vss vss 0 0
vlow rlow 0 0.2
vhigh rhigh 0 1.6

* ring node model, 0.2 V to 1.6 V with about 100 ps edges
vclk src 0 pulse(0 {vdd} 0.1n 80p 80p {period/2-80p} {period})
rsrc src clk 50
xa1 a1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
xa2 a1 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
xb1 ring a1 rhigh rhigh sky130_fd_pr__pfet_01v8 L=0.15 W=1.5
xb2 ring a1 rlow rlow sky130_fd_pr__nfet_01v8 L=0.15 W=0.6
cring ring 0 4f

* enable toggles every gap, so each edge falls a period/32 later in the cycle
ven en 0 pwl(0 {vdd} {t0} {vdd} {t0+100p} 0
+ {t0+gap} 0 {t0+gap+100p} {vdd} {t0+2*gap} {vdd} {t0+2*gap+100p} 0
+ {t0+3*gap} 0 {t0+3*gap+100p} {vdd} {t0+4*gap} {vdd} {t0+4*gap+100p} 0
+ {t0+5*gap} 0 {t0+5*gap+100p} {vdd} {t0+6*gap} {vdd} {t0+6*gap+100p} 0
+ {t0+7*gap} 0 {t0+7*gap+100p} {vdd} {t0+8*gap} {vdd} {t0+8*gap+100p} 0
+ {t0+9*gap} 0 {t0+9*gap+100p} {vdd} {t0+10*gap} {vdd} {t0+10*gap+100p} 0
+ {t0+11*gap} 0 {t0+11*gap+100p} {vdd} {t0+12*gap} {vdd} {t0+12*gap+100p} 0
+ {t0+13*gap} 0 {t0+13*gap+100p} {vdd} {t0+14*gap} {vdd} {t0+14*gap+100p} 0
+ {t0+15*gap} 0 {t0+15*gap+100p} {vdd} {t0+16*gap} {vdd} {t0+16*gap+100p} 0
+ {t0+17*gap} 0 {t0+17*gap+100p} {vdd} {t0+18*gap} {vdd} {t0+18*gap+100p} 0
+ {t0+19*gap} 0 {t0+19*gap+100p} {vdd} {t0+20*gap} {vdd} {t0+20*gap+100p} 0
+ {t0+21*gap} 0 {t0+21*gap+100p} {vdd} {t0+22*gap} {vdd} {t0+22*gap+100p} 0
+ {t0+23*gap} 0 {t0+23*gap+100p} {vdd} {t0+24*gap} {vdd} {t0+24*gap+100p} 0
+ {t0+25*gap} 0 {t0+25*gap+100p} {vdd} {t0+26*gap} {vdd} {t0+26*gap+100p} 0
+ {t0+27*gap} 0 {t0+27*gap+100p} {vdd} {t0+28*gap} {vdd} {t0+28*gap+100p} 0
+ {t0+29*gap} 0 {t0+29*gap+100p} {vdd} {t0+30*gap} {vdd} {t0+30*gap+100p} 0
+ {t0+31*gap} 0 {t0+31*gap+100p} {vdd})

* reset held through ring start, released at 20 ns, asserted again after the toggles
vrst rstn 0 pwl(0 0 20n 0 20.1n {vdd} 410n {vdd} 410.1n 0)

xdut ring en rstn out vddbuf vss outbuf
cload out 0 50f
cwire out 0 10f

* copy on a ring that stops after ten cycles with its node low, so the enable gate stays open until rstn falls
vgate gate 0 pwl(0 1 14.3n 1 14.4n 0 299.6n 0 299.7n 1)
bstop src2 0 v=v(src)*v(gate)
rsrc2 src2 clk2 50
xc1 c1 clk2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
xc2 c1 clk2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
xd1 ring2 c1 rhigh rhigh sky130_fd_pr__pfet_01v8 L=0.15 W=1.5
xd2 ring2 c1 rlow rlow sky130_fd_pr__nfet_01v8 L=0.15 W=0.6
cring2 ring2 0 4f
ven2 en2 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vrst2 rstn2 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 200n 0 200.1n {vdd})
xstop ring2 en2 rstn2 out2 vdd vss outbuf
cload2 out2 0 60f

.option method=trap
.tran 5p 440n

.control
set num_threads=1
run
meas tran held_max max v(out) from=0 to=20n
meas tran reset_max max v(out) from=412n to=440n
meas tran stop_open min v(out2) from=20n to=29n
meas tran stop_held max v(out2) from=31n to=440n
meas tran ibuf avg i(vddbuf) from=30n to=56.666n
let power = -ibuf*1.8
print power
meas tran tdel trig v(ring) val=0.9 fall=1 td=47n targ v(out) val=0.9 rise=1 td=47n
meas tran trise trig v(out) val=0.18 rise=1 td=47n targ v(out) val=1.62 rise=1 td=47n
meas tran tfall trig v(out) val=1.62 fall=1 td=47n targ v(out) val=0.18 fall=1 td=47n
wrdata build/dev/outbuf_tt.txt v(out) v(en) v(rstn) v(out2)
quit
.endc
.end
