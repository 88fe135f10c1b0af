# slower than the slow corner's 301 to 911 MHz, band steps 6.9 to 4.1 %,
# filter R 12.5 % high, UP 6 % and DN 3 % low, a 150 ns ring start and leakage
reference_hz = 6.25e+07
vdd = 1.8
preset_v = 0.9
band_hz = [7.60691e+08, 7.11529e+08, 6.66824e+08, 6.26131e+08, 5.89052e+08, 5.55235e+08, 5.24367e+08, 4.96167e+08, 4.70388e+08, 4.46805e+08, 4.25222e+08, 4.0546e+08, 3.8736e+08, 3.7078e+08, 3.55592e+08, 3.41683e+08]
tuning_v = [0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3]
tuning_ratio = [0.84874, 0.88626, 0.92404, 0.96199, 1, 1.03795, 1.07573, 1.11321, 1.15027]
pump_up_a = 1.88e-05
pump_dn_a = 1.94e-05
filter_r = 19800.0
filter_c1 = 2.8e-11
filter_c2 = 1.75e-12
pfd_reset_s = 2.5e-10
window_s = 1e-09
leakage_a = 1e-09
aux_divide = 16
ring_start_s = 1.5e-07
