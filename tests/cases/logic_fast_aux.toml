# band 0000 runs at 1.75 GHz at 0.9 V, so aux_clk stays above 70 MHz there
# even with vctrl at ground
reference_hz = 6.25e+07
vdd = 1.8
preset_v = 0.9
band_hz = [1.75e+09, 1.6055e+09, 1.47294e+09, 1.35132e+09, 1.23974e+09, 1.13738e+09, 1.04347e+09, 9.5731e+08, 8.78266e+08, 8.05749e+08, 7.39219e+08, 6.78182e+08, 6.22186e+08, 5.70813e+08, 5.23681e+08, 4.80442e+08]
tuning_v = [0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3]
tuning_ratio = [0.84874, 0.88626, 0.92404, 0.96199, 1, 1.03795, 1.07573, 1.11321, 1.15027]
pump_up_a = 2e-05
pump_dn_a = 2e-05
filter_r = 17600.0
filter_c1 = 2.6e-11
filter_c2 = 1.6e-12
pfd_reset_s = 2.5e-10
window_s = 1e-09
leakage_a = 0.0
aux_divide = 16
ring_start_s = 2e-09
