bias_ok threshold and hysteresis from slow supply sweeps, typical corner
.include build/corners/tt_027C_1v80.spice
.include build/netlist/bias.spice

* the threshold does not depend on what the sinks feed, so they draw from the supply directly
vdd vdd 0 {vdd}
xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd 0 bias
vring vdd ib_ring 0
vpref vdd ib_pref 0
vpump vdd ib_pump 0
vfilt vdd ib_filt 0

.control
set num_threads=1

* rising sweep, then falling from the state it left
dc vdd 0.1 2.0 0.005
let half = v(vdd) / 2
let ratio = v(bias_ok) / v(vdd)
meas dc rising find v(vdd) when v(bias_ok)=half rise=1
meas dc worst_ratio max ratio from=0.1 to=1.4
meas dc sink find i(vring) at=1.8
echo "bias_ok rises at $&rising V, and is at most $&worst_ratio of the supply below 1.4 V"
echo "each sink carries $&sink A at 1.8 V"
dc vdd 2.0 0.1 -0.005
let half = v(vdd) / 2
meas dc falling find v(vdd) when v(bias_ok)=half fall=1
echo "bias_ok falls at $&falling V"
.endc
.end
