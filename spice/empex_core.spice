.subckt empex_core ref_in resetn band3 band2 band1 band0 mode pump_c1 pump_c0 pump_en preset
+ div_rstn out_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_clk fb_clk aux_clk win_up win_dn bias_ok
+ vctrl vdd vss

* reference and detector
xrefbuf ref_in ref_clk vdd vss refbuf
* a disabled pump also holds the pfd in reset
xpfd ref_clk fb_clk pump_en up upb dn dnb win_up win_dn vdd vss pfd

* pump, filter and bias
xpump up upb dn dnb pump_en pump_c1 pump_c0 iref ib_pump vctrl vdd vss pump
xpumpref ib_pref iref vdd vss pumpref
xfilter vctrl preset ib_filt vdd vss filter
xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd vss bias

* oscillator
xring vctrl ib_ring bias_ok band3 band2 band1 band0 n0 n1 n2 n3 n4 n5 n6 n7 vdd vss ring

* taps
xtap0 n0 tap0 vdd vss tap
xtap1 n1 tap1 vdd vss tap
xtap2 n2 tap2 vdd vss tap
xtap3 n3 tap3 vdd vss tap
xtap4 n4 tap4 vdd vss tap
xtap5 n5 tap5 vdd vss tap
xtap6 n6 tap6 vdd vss tap
xtap7 n7 tap7 vdd vss tap

* dummy tap loads, MIM of the prescaler's 11 fF clock charge at tt; tap 4 carries
* the aux divider's 5.5 fF and gets the rest
xdummy1 tap1 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy2 tap2 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy3 tap3 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy4 tap4 vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
xdummy5 tap5 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy6 tap6 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1
xdummy7 tap7 vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1

* phase buffers
xclear resetn bias_ok vss vss vdd vdd out_rstn sky130_fd_sc_hd__and2_1
xout0 n0 out_en out_rstn ph0 vdd vss outbuf
xout1 n1 out_en out_rstn ph1 vdd vss outbuf
xout2 n2 out_en out_rstn ph2 vdd vss outbuf
xout3 n3 out_en out_rstn ph3 vdd vss outbuf
xout4 n4 out_en out_rstn ph4 vdd vss outbuf
xout5 n5 out_en out_rstn ph5 vdd vss outbuf
xout6 n6 out_en out_rstn ph6 vdd vss outbuf
xout7 n7 out_en out_rstn ph7 vdd vss outbuf

* feedback divider
xprescaler tap0 mode div_rstn pre vdd vss prescaler
xdiv1 pre div_rstn div1 div1b vdd vss div2
xdiv2 div1 div_rstn fb_clk fb_clkb vdd vss div2

* aux divider
xauxdiv tap4 bias_ok aux_clk vdd vss auxdiv

* Wire loads are estimates until layout replaces them: 2 fF on each short net
* between blocks, 10 fF on each ring and phase net and on vctrl.
cw_ref_clk ref_clk vss 2f
cw_fb_clk fb_clk vss 2f
cw_aux_clk aux_clk vss 2f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
cw_win_up win_up vss 2f
cw_win_dn win_dn vss 2f
cw_iref iref vss 2f
cw_ib_pump ib_pump vss 2f
cw_ib_pref ib_pref vss 2f
cw_ib_filt ib_filt vss 2f
cw_ib_ring ib_ring vss 2f
cw_bias_ok bias_ok vss 2f
cw_tap0 tap0 vss 2f
cw_tap1 tap1 vss 2f
cw_tap2 tap2 vss 2f
cw_tap3 tap3 vss 2f
cw_tap4 tap4 vss 2f
cw_tap5 tap5 vss 2f
cw_tap6 tap6 vss 2f
cw_tap7 tap7 vss 2f
cw_pre pre vss 2f
cw_div1 div1 vss 2f
cw_out_rstn out_rstn vss 2f
cw_resetn resetn vss 2f
cw_band3 band3 vss 2f
cw_band2 band2 vss 2f
cw_band1 band1 vss 2f
cw_band0 band0 vss 2f
cw_mode mode vss 2f
cw_pump_c1 pump_c1 vss 2f
cw_pump_c0 pump_c0 vss 2f
cw_pump_en pump_en vss 2f
cw_preset preset vss 2f
cw_div_rstn div_rstn vss 2f
cw_out_en out_en vss 2f
cw_vctrl vctrl vss 10f
cw_n0 n0 vss 10f
cw_n1 n1 vss 10f
cw_n2 n2 vss 10f
cw_n3 n3 vss 10f
cw_n4 n4 vss 10f
cw_n5 n5 vss 10f
cw_n6 n6 vss 10f
cw_n7 n7 vss 10f
cw_ph0 ph0 vss 10f
cw_ph1 ph1 vss 10f
cw_ph2 ph2 vss 10f
cw_ph3 ph3 vss 10f
cw_ph4 ph4 vss 10f
cw_ph5 ph5 vss 10f
cw_ph6 ph6 vss 10f
cw_ph7 ph7 vss 10f

.ends
