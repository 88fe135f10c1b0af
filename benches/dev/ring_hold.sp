ring band bank hold, 2 us free runs in band 0000 and band 1111 at 0.9 V, slow corner
.include build/corners/ss_125C_1v71.spice
.include build/netlist/ring.spice
.include build/netlist/tap.spice
.include build/netlist/outbuf.spice
.include build/netlist/bias.spice
.include build/netlist/pumpref.spice
.include build/netlist/pump.spice
.include build/netlist/filter.spice
.include build/netlist/prescaler.spice
.include build/netlist/div2.spice
.option method=trap
.param supply={vdd}

vdd vdd 0 {supply}
vss vss 0 0
vctrl vctrl 0 0.9
vband band 0 0
vrun run 0 pwl 0 0 2n 0 2.1n {supply}
vpreset preset 0 0

* band 0000 first, then 1111
bb3 band3 0 v=v(vdd)*v(band)
bb2 band2 0 v=v(vdd)*v(band)
bb1 band1 0 v=v(vdd)*v(band)
bb0 band0 0 v=v(vdd)*v(band)

* bias, pump reference, and the pump and filter as loads of their bias lines
xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd vss bias
xpumpref ib_pref iref i0 vdd vss pumpref
xpump vss vdd vss vdd vss vss vdd iref ib_pump vctrl vdd vss pump
xfilter vctrl preset ib_filt vdd vss filter
xring vctrl ib_ring i0 preset run band3 band2 band1 band0 n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring

* taps, loaded buffers and the first divider stages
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
xdummy1 tap1 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy2 tap2 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy3 tap3 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy4 tap4 vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
xdummy5 tap5 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy6 tap6 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy7 tap7 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xout0 n0 vdd vdd ph0 vdd vss outbuf
xout1 n1 vdd vdd ph1 vdd vss outbuf
xout2 n2 vdd vdd ph2 vdd vss outbuf
xout3 n3 vdd vdd ph3 vdd vss outbuf
xout4 n4 vdd vdd ph4 vdd vss outbuf
xout5 n5 vdd vdd ph5 vdd vss outbuf
xout6 n6 vdd vdd ph6 vdd vss outbuf
xout7 n7 vdd vdd ph7 vdd vss outbuf
cph0 ph0 vss 50f
cph1 ph1 vss 50f
cph2 ph2 vss 50f
cph3 ph3 vss 50f
cph4 ph4 vss 50f
cph5 ph5 vss 50f
cph6 ph6 vss 50f
cph7 ph7 vss 50f

* wire loads
cw_vctrl vctrl vss 10f
cw_i0 i0 vss 2f
cw_ib_ring ib_ring vss 2f
cw_n0 n0 vss 10f
cw_n1 n1 vss 10f
cw_n2 n2 vss 10f
cw_n3 n3 vss 10f
cw_n4 n4 vss 10f
cw_n5 n5 vss 10f
cw_n6 n6 vss 10f
cw_n7 n7 vss 10f

* The i0 low-pass starts from its operating point with preset low, so the runs see the ring's
* own settling only. Steps stay under 20 ps, about 50 a period in band 0000.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 2u 0 20p
wrdata build/dev/ring_hold_0000.data v(tap0) v(n0) v(xring.pl0_b3) v(xring.pl0_b0) v(xring.pl0_b02)
destroy all
alter vband dc=1
tran 20p 2u 0 20p
wrdata build/dev/ring_hold_1111.data v(tap0) v(n0) v(xring.pl0_b3) v(xring.pl0_b0) v(xring.pl0_b02)
rusage all
quit
.endc
.end
