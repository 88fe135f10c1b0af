refbuf duty, delay, thresholds and open-input check

.include build/corners/tt_027C_1v80.spice
.include build/netlist/refbuf.spice

.param period=16n
.param rsource=50
.param ripple=0
.param drive=1

vdd vdd 0 {vdd}
vbuf vddbuf 0 {vdd}
vss vss 0 0

* reference through its source impedance; rsource of 10 meg stands for an open pin
vref src 0 pulse(0 {vdd*drive} 2n 200p 200p {period/2-200p} {period})
rref src in {rsource}

* ring ripple coupled onto the pin
vripple rip 0 sin(0 {ripple} 750meg)
crip rip in 10f

xdut in out vddbuf vss refbuf

* pfd input stage copy plus logic and wire
xl1 loadb out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
xl2 loadb out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
cload out 0 10f

.option method=trap

.control
set num_threads=1

* driven reference
tran 10p 100n
meas tran thigh trig v(out) val=0.9 rise=3 targ v(out) val=0.9 fall=3
meas tran tper trig v(out) val=0.9 rise=3 targ v(out) val=0.9 rise=4
meas tran trise_delay trig v(in) val=0.9 rise=3 targ v(out) val=0.9 rise=3
meas tran tfall_delay trig v(in) val=0.9 fall=3 targ v(out) val=0.9 fall=3
meas tran ibuf avg i(vbuf) from=34n to=98n
let duty = 100*thigh/tper
let power_uw = -ibuf*1.8e6
print duty power_uw
destroy all

* open input with 50 mV of ripple, then 300 mV
foreach amp 0.05 0.3
  alterparam rsource = 10meg
  alterparam ripple = $amp
  reset
  tran 10p 100n
  meas tran inmax max v(in) from=20n to=100n
  meas tran outmin min v(out) from=20n to=100n
  meas tran outmax max v(out) from=20n to=100n
  echo "open input, ripple $amp V"
  print inmax outmin outmax
  destroy all
end

* slow ramp up and down for the two thresholds
alterparam rsource = 50
alterparam ripple = 0
reset
alter @vref[pulse] = [ 0 1.8 0 100n 100n 1n 250n ]
tran 100p 210n
meas tran vth_rise find v(in) when v(out)=0.9 rise=1
meas tran vth_fall find v(in) when v(out)=0.9 fall=1
print vth_rise vth_fall
quit
.endc
.end
