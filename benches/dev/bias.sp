bias start-up from the supply ramp, typical corner
.include build/corners/tt_027C_1v80.spice
.include build/netlist/bias.spice
.option method=trap
.param tramp=1u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vload load 0 pwl(0 0 {tramp} {vdd})
xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd 0 bias

* consumers, a diode-connected pmos on every sink
xd1 ib_ring ib_ring load load sky130_fd_pr__pfet_01v8 w=2 l=1
xd2 ib_pref ib_pref load load sky130_fd_pr__pfet_01v8 w=2 l=1
xd3 ib_pump ib_pump load load sky130_fd_pr__pfet_01v8 w=2 l=1
xd4 ib_filt ib_filt load load sky130_fd_pr__pfet_01v8 w=2 l=1
cok bias_ok 0 5f

.control
set num_threads=1
foreach ramp 1e-6 10e-6
  let tend = $ramp + 3e-6
  let tsettled = $ramp + 2.9e-6
  set tstop = $&tend
  set tsettled = $&tsettled
  alterparam tramp = $ramp
  reset
  tran 1n $tstop
  let iring = -i(vload)/4
  meas tran ifinal find iring at=$tsettled
  meas tran isupply find i(vdd) at=$tsettled
  let pbias = -isupply*1.8
  let error = abs(iring/ifinal - 1)
  meas tran tin when error=0.05 cross=last
  meas tran tok when v(bias_ok)=0.9 rise=last
  let tstart = tin - $ramp
  echo "ramp $ramp s: sink $&ifinal A, within 5 % at $&tin s ($&tstart s after the ramp), bias_ok at $&tok s, bias power $&pbias W"
  wrdata build/dev/bias_start_$ramp iring v(bias_ok)
end
.endc
.end
