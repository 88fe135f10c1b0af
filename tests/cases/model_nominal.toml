# the loop of the plan: Kvco/f 0.4 per volt at 0.9 V, bands 6 % apart, 20 uA, 17.6 kohm, 26 pF, 1.6 pF
reference_hz = 62.5e6
vdd = 1.8
preset_v = 0.9
band_hz = [1.05e+09, 9.90566e+08, 9.34496e+08, 8.816e+08, 8.31698e+08, 7.84621e+08, 7.40209e+08, 6.9831e+08, 6.58783e+08, 6.21493e+08, 5.86315e+08, 5.53127e+08, 5.21818e+08, 4.92281e+08, 4.64416e+08, 4.38128e+08]
tuning_v = [0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3]
tuning_ratio = [0.84, 0.88, 0.92, 0.96, 1, 1.04, 1.08, 1.12, 1.16]
pump_up_a = 20e-6
pump_dn_a = 20e-6
filter_r = 17.6e3
filter_c1 = 26e-12
filter_c2 = 1.6e-12
pfd_reset_s = 250e-12
window_s = 1e-9
leakage_a = 0.0
aux_divide = 16
ring_start_s = 2e-9
