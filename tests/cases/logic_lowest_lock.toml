# band 1111 counts 35 or 36 at /8 with no slower band, the lowest lock
# voltage that the search can leave without failing
reference_hz = 6.25e+07
vdd = 1.8
preset_v = 0.9
band_hz = [1.32934e+09, 1.2541e+09, 1.18311e+09, 1.11614e+09, 1.05296e+09, 9.93361e+08, 9.37133e+08, 8.84088e+08, 8.34045e+08, 7.86835e+08, 7.42297e+08, 7.0028e+08, 6.60642e+08, 6.23247e+08, 5.87969e+08, 5.54688e+08]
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
