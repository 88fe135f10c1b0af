empex feedback divider range, bisection on the input frequency in both modes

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
let fails = 0
let runs = 0
let top = 0*vector(2)
let bottom = 0*vector(2)

* eight steps each: top from 1 to 6 GHz, bottom from 300 MHz to 100 kHz
let j = 0
while j < 32
  setplot const
  let modeval = 1 - floor(j/16)
  let step = j - 8*floor(j/8)
  let lowend = floor(j/8) - 2*floor(j/16)
  if step = 0
    if lowend = 0
      let good = 1e9
      let poor = 6e9
    else
      let good = 300e6
      let poor = 100e3
    end
    let fin = good
  end
  if step = 1
    let fin = poor
  end
  if step > 1
    let fin = sqrt(good*poor)
  end
  let tin = 1/fin
  let ratio = 8 + 4*modeval
  let trel = 8.37*tin
  let tstop = trel + (18*ratio + 4)*tin
  let tmax = tin/50
  alterparam tin=$&tin
  alterparam modeval=$&modeval
  reset
  tran $&tmax $&tstop 0 $&tmax
  let const.runs = runs + 1
  let half = v(vdd)[0]/2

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
  let first = -1
  meas tran first when v(fb)=$&half rise=1
  if first < trel
    let bad = bad + 1
  end
  if first - trel > 2*tin + 1e-9
    let bad = bad + 1
  end

  if bad = 0
    echo "pass: fin $&fin mode $&modeval"
    let const.good = fin
  else
    echo "fail: fin $&fin mode $&modeval, $&bad bad checks"
    let const.poor = fin
  end
  if step = 0
    if bad > 0
      let const.fails = fails + 1
      echo "fail: start point $&fin does not divide"
    end
  end
  if step = 1
    if bad = 0
      let const.fails = fails + 1
      echo "fail: end point $&fin still divides, range not bracketed"
    end
  end
  if step = 7
    if lowend = 0
      echo "range: mode $&modeval top $&good Hz passes, $&poor Hz fails"
    else
      echo "range: mode $&modeval bottom $&good Hz passes, $&poor Hz fails"
    end
  end
  let const.j = j + 1
end

echo "divider range: $&fails of $&runs runs failed to bracket"
.endc
.end
