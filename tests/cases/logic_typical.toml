# typical ring, 325 to 1115 MHz over 0.5 to 1.3 V, band steps 8.6 to 4.2 %
reference_hz = 6.25e+07
vdd = 1.8
preset_v = 0.9
band_hz = [9.69338e+08, 8.92525e+08, 8.24225e+08, 7.634e+08, 7.09152e+08, 6.60703e+08, 6.17382e+08, 5.78606e+08, 5.43866e+08, 5.12721e+08, 4.84787e+08, 4.59729e+08, 4.37253e+08, 4.17104e+08, 3.99058e+08, 3.82921e+08]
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
