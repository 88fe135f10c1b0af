# faster than the fast corner's 362 to 1416 MHz, band steps 9.0 to 5.6 %,
# filter R 14 % low, UP 6 % and DN 3 % high, a short pfd reset and window
reference_hz = 6.25e+07
vdd = 1.8
preset_v = 0.9
band_hz = [1.28665e+09, 1.18031e+09, 1.08522e+09, 1.00006e+09, 9.23671e+08, 8.55059e+08, 7.93343e+08, 7.37754e+08, 6.87619e+08, 6.42348e+08, 6.01421e+08, 5.64382e+08, 5.30827e+08, 5.00402e+08, 4.72793e+08, 4.47723e+08]
tuning_v = [0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3]
tuning_ratio = [0.84874, 0.88626, 0.92404, 0.96199, 1, 1.03795, 1.07573, 1.11321, 1.15027]
pump_up_a = 2.12e-05
pump_dn_a = 2.06e-05
filter_r = 15200.0
filter_c1 = 2.4e-11
filter_c2 = 1.45e-12
pfd_reset_s = 2e-10
window_s = 9e-10
leakage_a = -1e-09
aux_divide = 16
ring_start_s = 2e-09
