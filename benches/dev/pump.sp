pump currents, mismatch and charge per cycle, typical corner
.include build/corners/tt_027C_1v80.spice
.include build/netlist/bias.spice
.include build/netlist/pumpref.spice
.include build/netlist/pump.spice
.option method=trap
.param supply={vdd}

vdd vdd 0 {supply}
xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd 0 bias
xd1 ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xpumpcopy ib_filt refcopy vdd 0 pumpref
vref refsense refcopy 0
xd5 refsense refsense vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xpumpref ib_pref iref vdd 0 pumpref
xpump up upb dn dnb en c1 c0 iref ib_pump vctrl vdd 0 pump
vvctrl vctrl 0 0.9

* copy of the filter resistor for the icp x r product
xr1 rtop rmid1 0 sky130_fd_pr__res_high_po w=1 l=12.4
xr2 rmid1 rmid2 0 sky130_fd_pr__res_high_po w=1 l=12.4
xr3 rmid2 rmid3 0 sky130_fd_pr__res_high_po w=1 l=12.4
xr4 rmid3 0 0 sky130_fd_pr__res_high_po w=1 l=12.4
vr rtop 0 1

* static controls, replaced by inverter-driven pulses in the transient
ven en 0 {supply}
vc1 c1 0 0
vc0 c0 0 {supply}
vup upsrc 0 0
vdn dnsrc 0 0
rup upsrc upin 50
rdn dnsrc dnin 50
xi1 upbar upin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi2 upbar upin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xi3 up upbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi4 up upbar 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xi5 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi6 upb up 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xi7 dnbar dnin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi8 dnbar dnin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xi9 dn dnbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi10 dn dnbar 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xi11 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi12 dnb dn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.control
set num_threads=1

* dc currents, positive into vctrl
foreach supply 1.8 1.71
  alterparam supply = $supply
  reset
  alter ven dc = $supply
  alter vc0 dc = $supply
  alter vup dc = $supply
  alter vdn dc = 0
  dc vvctrl 0.5 1.3 0.4
  let iup = i(vvctrl)
  alter vup dc = 0
  alter vdn dc = $supply
  dc vvctrl 0.5 1.3 0.4
  let idn = -i(vvctrl)
  let mismatch = 100*(dc1.iup - idn)/(0.5*(dc1.iup + idn))
  echo "vdd $supply V, vctrl 0.5 0.9 1.3 V"
  print dc1.iup idn mismatch
  let rfilter = -1/i(vr)
  let product = rfilter*(dc1.iup + idn)/2
  print rfilter product
  alter vdn dc = 0
  dc vvctrl 0.5 1.3 0.4
  let ioff = -i(vvctrl)
  alter ven dc = 0
  dc vvctrl 0.5 1.3 0.4
  let itristate = -i(vvctrl)
  print dc3.ioff itristate
  alter vdn dc = $supply
  alter vup dc = $supply
  dc vvctrl 0.5 1.3 0.4
  let ienoff = -i(vvctrl)
  let iunit = i(vref)
  print ienoff iunit
  destroy all
end

* aligned 300 ps pulses at 62.5 MHz
alterparam supply = 1.8
reset
alter ven dc = 1.8
alter vc0 dc = 1.8
alter @vup[pulse] = [ 0 1.8 2n 200p 200p 300p 16n ]
alter @vdn[pulse] = [ 0 1.8 2n 200p 200p 300p 16n ]
tran 5p 98n
meas tran qcycle integ i(vvctrl) from=82n to=98n
let qnet = qcycle
let qunit = 20e-6*300e-12
echo "net charge into vctrl per cycle $&qnet C (20 uA x 300 ps = $&qunit C)"
wrdata build/dev/pump_pulses v(up) v(dn) i(vvctrl)
.endc
.end
