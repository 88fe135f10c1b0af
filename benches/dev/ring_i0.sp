ring i0 mirror low-pass with preset low and high, and its settling from the supply ramp, typical corner
.include build/corners/tt_027C_1v80.spice
.include build/netlist/ring.spice
.include build/netlist/bias.spice
.include build/netlist/pumpref.spice
.include build/netlist/pump.spice
.include build/netlist/filter.spice
.option method=trap
.param supply={vdd}

* both are replaced by ramps for the transient
vdd vdd 0 pwl 0 {supply} 1 {supply}
vss vss 0 0
vctrl vctrl 0 0.9
vrun run 0 0
vpreset preset 0 pwl 0 0 1 0
vb3 band3 0 {supply}
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0

xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd vss bias
xpumpref ib_pref iref i0 vdd vss pumpref
xpump vss vdd vss vdd vss vss vdd iref ib_pump vctrl vdd vss pump
xfilter vctrl preset ib_filt vdd vss filter
xring vctrl ib_ring i0 preset run band3 band2 band1 band0 n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring
cw_i0 i0 vss 2f

* small-signal probe current into the i0 line
iprobe i0 vss dc 0 ac 100n

.control
set num_threads=1

* filtered against unfiltered gate of the i0 share mirror
ac dec 20 100 100meg
let filtered = vdb(xring.i0f) - vdb(i0)
meas ac corner_hz when filtered=-3
alter vpreset pwl = [ 0 1.8 1 1.8 ]
ac dec 20 100 100meg
let bypassed = vdb(xring.i0f) - vdb(i0)
meas ac bypassed_corner_hz when bypassed=-3

* preset high from power-up, the mirror gate must follow its diode within a few hundred ns
alter vdd pwl = [ 0 0 200n 1.8 ]
alter vpreset pwl = [ 0 0 200n 1.8 ]
tran 1n 3u
meas tran i0f_final find v(xring.i0f) at=3u
meas tran i0f_500n find v(xring.i0f) at=500n
meas tran i0f_1u find v(xring.i0f) at=1u
meas tran i0_500n find v(i0) at=500n
let error_500n_mv = (i0f_500n - i0f_final) * 1e3
let error_1u_mv = (i0f_1u - i0f_final) * 1e3
let follow_500n_mv = (i0f_500n - i0_500n) * 1e3
print error_500n_mv error_1u_mv follow_500n_mv
quit
.endc
.end
