* the eight phase buffers on the ring's nodes

.subckt phase_buffers n0 n1 n2 n3 n4 n5 n6 n7 out_en out_rstn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
xout0 n0 out_en out_rstn ph0 vdd vss outbuf
xout1 n1 out_en out_rstn ph1 vdd vss outbuf
xout2 n2 out_en out_rstn ph2 vdd vss outbuf
xout3 n3 out_en out_rstn ph3 vdd vss outbuf
xout4 n4 out_en out_rstn ph4 vdd vss outbuf
xout5 n5 out_en out_rstn ph5 vdd vss outbuf
xout6 n6 out_en out_rstn ph6 vdd vss outbuf
xout7 n7 out_en out_rstn ph7 vdd vss outbuf
.ends phase_buffers
