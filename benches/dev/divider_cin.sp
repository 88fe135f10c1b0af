empex divider clock pin load, charge drawn on the rising clock edge

.include build/corners/tt_027C_1v80.spice
.include build/netlist/prescaler.spice
.include build/netlist/div2.spice
.include spice/auxdiv.spice

.param tin={1/750meg} modeval=1
.param tedge=200p
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0
vmode mode 0 {modeval*vdd}
vrstn rstn 0 pwl(0 0 {8.37*tin} 0 {8.37*tin+100p} {vdd})

* clock through 50 ohm into two ring tap stand-ins
vclk src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tin/2-tedge} {tin})
rsrc1 src tapin1 50
rsrc2 src tapin2 50
xtp1 tap1 tapin1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1 tap1 tapin1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp2 tap2 tapin2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn2 tap2 tapin2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsense1 tap1 clk1 0
vsense2 tap2 clk2 0

* feedback chain and aux divider as in the core
xpre clk1 mode rstn pre vdd vss prescaler
xdiv1 pre rstn div1 div1b vdd vss div2
xdiv2 div1 rstn fb fbb vdd vss div2
xaux clk2 rstn aux vdd vss auxdiv
cpre pre 0 2f
cdiv1 div1 0 2f
cfb fb 0 10f
caux aux 0 2f

.control
set num_threads=1
foreach modeset 1 0
  alterparam modeval=$modeset
  reset
  tran 20p 120n 0 20p
  linearize
  let tin = 1/750e6
  let istart = floor(40e-9/20e-12)
  let istop = istart + floor(48*tin/20e-12)
  let ipre = i(vsense1)*(i(vsense1) gt 0)
  let idiv = i(vsense2)*(i(vsense2) gt 0)
  let cpre = mean(ipre[$&istart,$&istop])*tin/v(vdd)[0]
  let cdiv = mean(idiv[$&istart,$&istop])*tin/v(vdd)[0]
  echo "mode $modeset: prescaler clk $&cpre F, div2 clk $&cdiv F (rising-edge charge over vdd)"

  * aux divider ratio over four periods
  let trel = 8.37*tin
  let half = v(vdd)[0]/2
  let auxper = -1
  meas tran auxper trig v(aux) val=$&half td=$&trel rise=1 targ v(aux) val=$&half td=$&trel rise=5
  let auxratio = auxper/(4*tin)
  if abs(auxratio - 16) > 0.25
    echo "fail: aux divider ratio $&auxratio"
  else
    echo "pass: aux divider ratio $&auxratio"
  end
end
.endc
.end
