ring start-up from the equal-pair state, hold released, band 1000 at 0.9 V, typical corner
.include build/corners/tt_027C_1v80.spice
.include build/netlist/ring.spice
.include build/netlist/pumpref.spice
.include build/netlist/tap.spice
.include build/netlist/outbuf.spice
.include build/netlist/bias.spice
.include build/netlist/prescaler.spice
.include build/netlist/div2.spice
.option method=trap

vdd vdd 0 1.8
vring vddring 0 1.8
vss vss 0 0
vctrl vctrl 0 0.9
vrun run 0 pwl 0 0 5n 0 5.1n 1.8
vpreset preset 0 1.8
vb3 band3 0 1.8
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0

xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd vss bias
xpumpref ib_pref iref i0 vdd vss pumpref
xload1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1
xload2 ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
xload3 ib_filt ib_filt vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
xring vctrl ib_ring i0 preset run band3 band2 band1 band0 n0 n1 n2 n3 n4 n5 n6 n7 vddring vss ring

* taps, buffers and their loads
xtap0 n0 tap0 vdd vss tap
xtap1 n1 tap1 vdd vss tap
xtap2 n2 tap2 vdd vss tap
xtap3 n3 tap3 vdd vss tap
xtap4 n4 tap4 vdd vss tap
xtap5 n5 tap5 vdd vss tap
xtap6 n6 tap6 vdd vss tap
xtap7 n7 tap7 vdd vss tap
xprescaler tap0 vdd vdd pre vdd vss prescaler
xdiv2 tap4 vdd aux aux_b vdd vss div2
cdummy1 tap1 vss 11f
cdummy2 tap2 vss 11f
cdummy3 tap3 vss 11f
cdummy5 tap5 vss 11f
cdummy6 tap6 vss 11f
cdummy7 tap7 vss 11f
xout0 n0 vdd vdd ph0 vdd vss outbuf
xout1 n1 vdd vdd ph1 vdd vss outbuf
xout2 n2 vdd vdd ph2 vdd vss outbuf
xout3 n3 vdd vdd ph3 vdd vss outbuf
xout4 n4 vdd vdd ph4 vdd vss outbuf
xout5 n5 vdd vdd ph5 vdd vss outbuf
xout6 n6 vdd vdd ph6 vdd vss outbuf
xout7 n7 vdd vdd ph7 vdd vss outbuf
cph0 ph0 vss 60f
cph1 ph1 vss 60f
cph2 ph2 vss 60f
cph3 ph3 vss 60f
cph4 ph4 vss 60f
cph5 ph5 vss 60f
cph6 ph6 vss 60f
cph7 ph7 vss 60f

* wire loads
cw_vctrl vctrl vss 10f
cw_i0 i0 vss 2f
cw_n0 n0 vss 10f
cw_n1 n1 vss 10f
cw_n2 n2 vss 10f
cw_n3 n3 vss 10f
cw_n4 n4 vss 10f
cw_n5 n5 vss 10f
cw_n6 n6 vss 10f
cw_n7 n7 vss 10f

* equal pairs, alternating around the ring
.ic v(n0)=1.8 v(n4)=1.8 v(n1)=0 v(n5)=0 v(n2)=1.8 v(n6)=1.8 v(n3)=0 v(n7)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 150n 0 20p
meas tran hold_n0 find v(n0) at=4.9n
meas tran hold_n4 find v(n4) at=4.9n
meas tran full when v(tap0)=1.62 rise=1 from=5.1n
meas tran n0_high max v(n0) from=120n
meas tran n0_low min v(n0) from=120n
meas tran period trig v(tap0) val=0.9 rise=40 targ v(tap0) val=0.9 rise=50
let start_ns = (full - 5.1e-9)*1e9
let freq_mhz = 10/period/1e6
print start_ns freq_mhz hold_n0 hold_n4
wrdata build/dev/ring_start.data v(n0) v(n4) v(tap0) v(run)
.endc
.end
