ring bias chain at the lock points, converter degeneration and mirror currents, typical corner
.include build/corners/tt_027C_1v80.spice
.include build/netlist/ring.spice
.include build/netlist/bias.spice
.include build/netlist/pumpref.spice
.include build/netlist/pump.spice
.include build/netlist/filter.spice
.param supply={vdd}

vdd vdd 0 {supply}
vss vss 0 0
vctrl vctrl 0 0.9
vrun run 0 0
vpreset preset 0 0
vb3 band3 0 {supply}
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0

xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd vss bias
xpumpref ib_pref iref i0 vdd vss pumpref
xpump vss vdd vss vdd vss vss vdd iref ib_pump vctrl vdd vss pump
xfilter vctrl preset ib_filt vdd vss filter
xring vctrl ib_ring i0 preset run band3 band2 band1 band0 n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring

.control
set num_threads=1

* gm r of the converter is its gm times the degeneration voltage over its current
foreach control 0.5 0.82 0.98 1.14 1.3
  alter vctrl dc=$control
  op
  let converter_ua = @m.xring.xm8.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let gm_r = @m.xring.xm8.msky130_fd_pr__nfet_01v8_lvt[gm] * v(xring.deg) / (converter_ua * 1e-6)
  let i0_ua = @m.xring.xm2.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  let i0_share_ua = @m.xring.xm7.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  let nbias_ua = @m.xring.xm11.msky130_fd_pr__nfet_01v8[id] * 1e6
  let pbias_ua = @m.xring.xm13.msky130_fd_pr__pfet_01v8[id] * 1e6
  let pumpref_mv = v(xpumpref.vr) * 1e3
  echo vctrl $control
  print converter_ua gm_r i0_ua i0_share_ua nbias_ua pbias_ua pumpref_mv
end
quit
.endc
.end
