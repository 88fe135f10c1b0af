filter preset settling from 0.5 V and 1.3 V, typical corner
.include build/corners/tt_027C_1v80.spice
.include build/netlist/bias.spice
.include build/netlist/filter.spice
.option method=trap
.param vstart=0.5

vdd vdd 0 {vdd}
xbias ib_ring ib_pref ib_pump ibias bias_ok vdd 0 bias
xd1 ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xd2 ib_pref ib_pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xd3 ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1

vpreset drive 0 pulse(0 {vdd} 100n 200p 200p 1 2)
rpreset drive preset 50
xfilter vctrl preset ibias vdd 0 filter
cwire vctrl 0 10f

.ic v(vctrl)={vstart} v(xfilter.rmid1)={vstart} v(xfilter.rmid2)={vstart} v(xfilter.rmid3)={vstart} v(xfilter.vc1)={vstart}

.control
set num_threads=1
foreach start 0.5 1.3 0.4 1.4
  alterparam vstart = $start
  reset
  tran 0.2n 500n
  meas tran vfinal find v(vctrl) at=490n
  meas tran c1final find v(xfilter.vc1) at=490n
  let errctrl = abs(v(vctrl) - vfinal)
  let errc1 = abs(v(xfilter.vc1) - vfinal)
  meas tran tctrl when errctrl=0.01 cross=last
  meas tran tc1 when errc1=0.01 cross=last
  let settlectrl = tctrl - 100n
  let settlec1 = tc1 - 100n
  echo "start $start V: vctrl $&vfinal V, C1 top $&c1final V, within 10 mV at $&settlectrl s and $&settlec1 s after preset"
end
.endc
.end
