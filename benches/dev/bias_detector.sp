supply detector trip against temperature, the bandgap branches alone, typical corner
.include build/corners/tt_027C_1v80.spice

* the divider and bandgap branches as drawn in the bias cell
vdd vdd 0 {vdd}
xr3 vdd scaled 0 sky130_fd_pr__res_high_po W=0.35 L=89
xr4a scaled divider 0 sky130_fd_pr__res_high_po W=0.35 L=161.5
xr4b divider 0 0 sky130_fd_pr__res_high_po W=0.35 L=161.5
xr5 scaled tap_a 0 sky130_fd_pr__res_high_po W=0.35 L=70
xr6 tap_a emitter_a 0 sky130_fd_pr__res_high_po W=0.35 L=78
xr7 scaled tap_b 0 sky130_fd_pr__res_high_po W=0.35 L=70
xr8 tap_b ptat 0 sky130_fd_pr__res_high_po W=0.35 L=78
xr9 ptat emitter_b 0 sky130_fd_pr__res_high_po W=0.35 L=45
xq1 0 0 emitter_a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq9 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq10 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq11 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq13 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq14 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq15 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq16 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq17 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq18 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq19 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq20 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq21 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq22 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq23 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq24 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq25 0 0 emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1

* the trip is where the taps cross, with the comparator left out
foreach celsius -40 0 27 85 125
  set temp = $celsius
  dc vdd 1.0 2.0 0.001
  let apart = v(tap_b) - v(tap_a)
  meas dc trip when apart=0 cross=last
  meas dc apart_1v4 find apart at=1.4
  echo "$celsius C: trip $&trip V, taps apart by $&apart_1v4 V at 1.4 V"
end
.endc
.end
