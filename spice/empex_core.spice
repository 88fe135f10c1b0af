.subckt empex_core ref_in resetn band3 band2 band1 band0 mode pump_c1 pump_c0 pump_en preset
+ div_rstn out_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_clk fb_clk aux_clk win_up win_dn bias_ok
+ vctrl vdd vss

* reference and detector
xrefbuf ref_in ref_clk vdd vss refbuf
* a disabled pump also holds the pfd in reset
xpfd ref_clk fb_clk pump_en up upb dn dnb win_up win_dn vdd vss pfd

* pump, filter and bias
xpump up upb dn dnb pump_en pump_c1 pump_c0 icp ib_pump vctrl vdd vss pump
xpumpref ib_pref i0 vdd vss pumpref
xfilter vctrl preset ib_filt vdd vss filter
xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd vss bias

* ring bias, which also sets the pump unit
xringbias vctrl ib_ring i0 preset icp nbias pbias vdd vss ringbias

* oscillator with taps and loaded phase buffers, run by resetn and bias_ok
xclear resetn bias_ok vss vss vdd vdd out_rstn sky130_fd_sc_hd__and2_1
xringtaps nbias pbias out_rstn band3 band2 band1 band0 out_en out_rstn tap0 tap4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring_taps

* feedback divider
xprescaler tap0 mode div_rstn pre vdd vss prescaler
xdiv1 pre div_rstn div1 div1b vdd vss div2
xdiv2 div1 div_rstn fb_clk fb_clkb vdd vss div2

* aux divider
xauxdiv tap4 bias_ok aux_clk vdd vss auxdiv

* Wire loads are estimates until layout replaces them: 2 fF on each short net
* between blocks and 10 fF on vctrl; the ring level carries its own.
cw_ref_clk ref_clk vss 2f
cw_fb_clk fb_clk vss 2f
cw_aux_clk aux_clk vss 2f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
cw_win_up win_up vss 2f
cw_win_dn win_dn vss 2f
cw_icp icp vss 2f
cw_i0 i0 vss 2f
cw_nbias nbias vss 2f
cw_pbias pbias vss 2f
cw_ib_pump ib_pump vss 2f
cw_ib_pref ib_pref vss 2f
cw_ib_filt ib_filt vss 2f
cw_ib_ring ib_ring vss 2f
cw_bias_ok bias_ok vss 2f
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

.ends
