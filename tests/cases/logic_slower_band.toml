# band 0111 counts 33 or 34 at /12 and band 1000 counts 30 or 31, so the
# search must end one band slower than the binary steps
reference_hz = 6.25e+07
vdd = 1.8
preset_v = 0.9
band_hz = [1.3416e+09, 1.24223e+09, 1.15021e+09, 1.06501e+09, 9.86118e+08, 9.13072e+08, 8.45438e+08, 7.82812e+08, 7.24826e+08, 6.71136e+08, 6.21422e+08, 5.75391e+08, 5.32769e+08, 4.93305e+08, 4.56764e+08, 4.22929e+08]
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
