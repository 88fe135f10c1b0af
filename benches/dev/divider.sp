empex feedback divider, prescaler and two div2 behind a kit inverter

.include build/corners/tt_027C_1v80.spice
.include build/netlist/prescaler.spice
.include build/netlist/div2.spice

.param tin=1.3333n ratio=12 modeval=1
.param tedge={min(200p, tin/5)}
.param trel={8.37*tin}
.option method=trap

vdd vdd 0 {vdd}
vdiv vddd 0 {vdd}
vss vss 0 0

* clock through 50 ohm into a ring tap stand-in
vclk src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tin/2-tedge} {tin})
rsrc src tapin 50
xtp tap tapin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn tap tapin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsense tap clk 0

vmode mode 0 pwl(0 {modeval*vdd} 1 {modeval*vdd})
vrstn rstn 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})

xpre clk mode rstn pre vddd vss prescaler
xdiv1 pre rstn div1 div1b vddd vss div2
xdiv2 div1 rstn fb fbb vddd vss div2

* wire and pfd load
ctap tap 0 2f
cpre pre 0 2f
cdiv1 div1 0 2f
cfb fb 0 10f

.control
set num_threads=1
let fins = vector(4)
let fins[0] = 750e6
let fins[1] = 750e6
let fins[2] = 500e6
let fins[3] = 500e6
let modes = 0*vector(4)
let modes[0] = 1
let modes[2] = 1
let fails = 0
let runs = 0
let supply = 0
let half = 0

let c = 0
while c < 4
  setplot const
  let fin = fins[c]
  let tin = 1/fin
  let modeval = modes[c]
  let ratio = 8 + 4*modeval
  let trel = 8.37*tin
  let tstop = trel + (18*ratio + 4)*tin
  let tmax = tin/50
  alterparam tin=$&tin
  alterparam modeval=$&modeval
  reset
  tran $&tmax $&tstop 0 $&tmax
  let const.runs = runs + 1
  let const.supply = v(vdd)[0]
  let const.half = supply/2

  * sixteen periods after release
  let bad = 0
  let k = 1
  while k <= 16
    let k1 = k + 1
    let per = -1
    meas tran per trig v(fb) val=$&half td=$&trel rise=$&k targ v(fb) val=$&half td=$&trel rise=$&k1
    if abs(per - ratio*tin) > 0.25*tin
      let bad = bad + 1
    end
    let k = k + 1
  end

  * first edge after release
  let first = -1
  meas tran first when v(fb)=$&half rise=1
  let late = first - trel
  if first < trel
    let bad = bad + 1
  end
  if late > 2*tin + 1e-9
    let bad = bad + 1
  end

  * hold, outputs static and no crowbar
  let tfrom = 4*tin
  let tto = 8*tin
  let prehold = -1
  let fbhold = -1
  let ihold = -1
  meas tran prehold pp v(pre) from=$&tfrom to=$&tto
  meas tran fbhold pp v(fb) from=$&tfrom to=$&tto
  meas tran ihold avg i(vdiv) from=$&tfrom to=$&tto
  if prehold > 0.1
    let bad = bad + 1
  end
  if fbhold > 0.1
    let bad = bad + 1
  end

  * power over one output period
  let ta = first + ratio*tin
  let tb = first + 2*ratio*tin
  let irun = 0
  meas tran irun avg i(vdiv) from=$&ta to=$&tb
  let power = -irun*supply
  let pholdw = -ihold*supply

  if bad > 0
    let const.fails = fails + 1
    echo "fail: fin $&fin mode $&modeval, $&bad bad checks"
  else
    echo "pass: fin $&fin mode $&modeval ratio $&ratio"
  end
  echo "  release to first edge $&late s, hold pp $&prehold $&fbhold V"
  echo "  divider power $&power W running, $&pholdw W held"
  let const.c = c + 1
end

* release at eight phases of the input clock
setplot const
let p = 0
while p < 8
  setplot const
  let tin = 1/750e6
  let tmax = tin/50
  let trelp = (8 + p/8)*tin
  let tstop = trelp + 76*tin
  alterparam tin=$&tin
  alterparam modeval=1
  alterparam trel=$&trelp
  reset
  tran $&tmax $&tstop 0 $&tmax
  let const.runs = runs + 1
  let bad = 0
  let k = 1
  while k <= 5
    let k1 = k + 1
    let per = -1
    meas tran per trig v(fb) val=$&half td=$&trelp rise=$&k targ v(fb) val=$&half td=$&trelp rise=$&k1
    if abs(per - 12*tin) > 0.25*tin
      let bad = bad + 1
    end
    let k = k + 1
  end
  let first = -1
  meas tran first when v(fb)=$&half rise=1
  let late = first - trelp
  if first < trelp
    let bad = bad + 1
  end
  if late > 2*tin + 1e-9
    let bad = bad + 1
  end
  if bad > 0
    let const.fails = fails + 1
    echo "fail: release at phase $&p/8, $&bad bad checks"
  else
    echo "pass: release at phase $&p/8, first edge $&late s after release"
  end
  let const.p = p + 1
end

* mode change under reset, /12 then /8
setplot const
let tin = 1/750e6
let trel = 8.37*tin
let tmax = tin/50
let tdown = trel + 60.2*tin
let tmode = tdown + 3*tin
let trel2 = tdown + 10.6*tin
let tstop = trel2 + 150*tin
alterparam tin=$&tin
alterparam modeval=1
reset
let vmodept = vector(6)
let vmodept[0] = 0
let vmodept[1] = supply
let vmodept[2] = tmode
let vmodept[3] = supply
let vmodept[4] = tmode + 100e-12
let vmodept[5] = 0
alter @vmode[pwl] = vmodept
let vrstnpt = vector(14)
let vrstnpt[2] = trel
let vrstnpt[4] = trel + 100e-12
let vrstnpt[5] = supply
let vrstnpt[6] = tdown
let vrstnpt[7] = supply
let vrstnpt[8] = tdown + 100e-12
let vrstnpt[10] = trel2
let vrstnpt[11] = 0
let vrstnpt[12] = trel2 + 100e-12
let vrstnpt[13] = supply
alter @vrstn[pwl] = vrstnpt
tran $&tmax $&tstop 0 $&tmax
let const.runs = runs + 1
let bad = 0
let k = 1
while k <= 4
  let k1 = k + 1
  let per = -1
  meas tran per trig v(fb) val=$&half td=$&trel rise=$&k targ v(fb) val=$&half td=$&trel rise=$&k1
  if abs(per - 12*tin) > 0.25*tin
    let bad = bad + 1
  end
  let k = k + 1
end
let k = 1
while k <= 16
  let k1 = k + 1
  let per = -1
  meas tran per trig v(fb) val=$&half td=$&trel2 rise=$&k targ v(fb) val=$&half td=$&trel2 rise=$&k1
  if abs(per - 8*tin) > 0.25*tin
    let bad = bad + 1
  end
  let k = k + 1
end
let first = -1
meas tran first when v(fb)=$&half td=$&trel2 rise=1
let late = first - trel2
if late < 0
  let bad = bad + 1
end
if late > 2*tin + 1e-9
  let bad = bad + 1
end
if bad > 0
  let const.fails = fails + 1
  echo "fail: mode change /12 to /8 at 750 MHz, $&bad bad checks"
else
  echo "pass: mode change /12 to /8 at 750 MHz, first edge $&late s after release"
end
write build/dev/divider_mode.raw v(clk) v(pre) v(div1) v(fb) v(rstn) v(mode)

echo "divider: $&fails of $&runs runs failed"
.endc
.end
