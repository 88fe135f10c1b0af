.subckt ring_taps nbias pbias run band3 band2 band1 band0 out_en out_rstn tap0 tap4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

xring nbias pbias run band3 band2 band1 band0 n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring

* taps
xtap0 n0 tap0 vdd vss tap
xtap1 n1 tap1 vdd vss tap
xtap2 n2 tap2 vdd vss tap
xtap3 n3 tap3 vdd vss tap
xtap4 n4 tap4 vdd vss tap
xtap5 n5 tap5 vdd vss tap
xtap6 n6 tap6 vdd vss tap
xtap7 n7 tap7 vdd vss tap

* dummy tap loads, MIM of the prescaler's 11 fF clock charge at tt; tap 4 carries
* the aux divider's 5.5 fF and gets the rest
xdummy1 tap1 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy2 tap2 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy3 tap3 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy4 tap4 vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
xdummy5 tap5 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy6 tap6 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy7 tap7 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1

* phase buffers, a level of their own so that ring runs which read no phase output can take
* the buffers' input stages alone in their place
xbufs n0 n1 n2 n3 n4 n5 n6 n7 out_en out_rstn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss phase_buffers

* estimated wire loads until layout replaces them
cw_n0 n0 vss 10f
cw_n1 n1 vss 10f
cw_n2 n2 vss 10f
cw_n3 n3 vss 10f
cw_n4 n4 vss 10f
cw_n5 n5 vss 10f
cw_n6 n6 vss 10f
cw_n7 n7 vss 10f
cw_ph0 ph0 vss 10f
cw_ph1 ph1 vss 10f
cw_ph2 ph2 vss 10f
cw_ph3 ph3 vss 10f
cw_ph4 ph4 vss 10f
cw_ph5 ph5 vss 10f
cw_ph6 ph6 vss 10f
cw_ph7 ph7 vss 10f
cw_tap0 tap0 vss 2f
cw_tap1 tap1 vss 2f
cw_tap2 tap2 vss 2f
cw_tap3 tap3 vss 2f
cw_tap4 tap4 vss 2f
cw_tap5 tap5 vss 2f
cw_tap6 tap6 vss 2f
cw_tap7 tap7 vss 2f

.ends ring_taps
