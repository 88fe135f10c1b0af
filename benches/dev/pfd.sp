pfd pulse width and lock window against phase offset

.include build/corners/tt_027C_1v80.spice
.include build/netlist/pfd.spice

.param period=16n
.param offset=0

vdd vdd 0 {vdd}
vss vss 0 0

* both clocks through 50 ohm with 200 ps edges; a positive offset delays fb
vref srcref 0 pulse(0 {vdd} 10n 200p 200p {period/2-200p} {period})
rref srcref ref 50
vfb srcfb 0 pulse(0 {vdd} {10n+offset} 200p 200p {period/2-200p} {period})
rfb srcfb fb 50
* rstn held low across the first ref edge
vrst rstn 0 pwl(0 0 12n 0 12.1n {vdd})

xdut ref fb rstn up upb dn dnb win_up win_dn vdd vss pfd

* pump switch gates and logic inputs
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
cwu win_up 0 5f
cwd win_dn 0 5f

.option method=trap

.control
set num_threads=1
echo "offset_ns up_ps dn_ps win_up_v win_dn_v skew_up_rise_ps skew_up_fall_ps skew_dn_rise_ps power_uw held_up_v held_dn_v held_win_up_v held_win_dn_v" > build/dev/pfd_tt.txt
foreach os -3 -1.5 -1.2 -1.1 -1 -0.8 -0.2 0 0.2 0.8 1 1.1 1.2 1.5 3
  alterparam offset = {$os}n
  reset
  tran 5p 58n
  meas tran upw trig v(up) val=0.9 rise=1 td=38n targ v(up) val=0.9 fall=1 td=38n
  meas tran dnw trig v(dn) val=0.9 rise=1 td=38n targ v(dn) val=0.9 fall=1 td=38n
  meas tran skewu trig v(up) val=0.9 rise=1 td=38n targ v(upb) val=0.9 fall=1 td=38n
  meas tran skewf trig v(up) val=0.9 fall=1 td=38n targ v(upb) val=0.9 rise=1 td=38n
  meas tran skewd trig v(dn) val=0.9 rise=1 td=38n targ v(dnb) val=0.9 fall=1 td=38n
  meas tran wu find v(win_up) at=57n
  meas tran wd find v(win_dn) at=57n
  meas tran hu max v(up) from=1n to=12n
  meas tran hd max v(dn) from=1n to=12n
  meas tran hwu max v(win_up) from=1n to=12n
  meas tran hwd max v(win_dn) from=1n to=12n
  meas tran itot avg i(vdd) from=26n to=58n
  let upps = upw*1e12
  let dnps = dnw*1e12
  let sku = skewu*1e12
  let skf = skewf*1e12
  let skd = skewd*1e12
  let pw = -itot*1.8*1e6
  echo "$os $&upps $&dnps $&wu $&wd $&sku $&skf $&skd $&pw $&hu $&hd $&hwu $&hwd" >> build/dev/pfd_tt.txt
  destroy all
end
quit
.endc
.end
