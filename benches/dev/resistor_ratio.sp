resistor types against temperature, for a pump copy ratio that rises with temperature
.include build/corners/tt_027C_1v80.spice

vtop top 0 1
xhigh top high 0 sky130_fd_pr__res_high_po W=1 L=12
vhigh high 0 0
xxhigh top xhigh 0 sky130_fd_pr__res_xhigh_po W=0.69 L=4.3
vxhigh xhigh 0 0
xdiff top diff 0 sky130_fd_pr__res_generic_nd W=1 L=22
vdiff diff 0 0

.control
set num_threads=1
foreach t -40 27 125
  set temp=$t
  op
  let high_po = 1/i(vhigh)
  let xhigh_po = 1/i(vxhigh)
  let diffusion = 1/i(vdiff)
  echo temperature $t
  print high_po xhigh_po diffusion
end
quit
.endc
.end
