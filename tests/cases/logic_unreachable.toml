# every band too slow for either mode, so the search must fail
reference_hz = 6.25e+07
vdd = 1.8
preset_v = 0.9
band_hz = [4.2e+08, 3.96226e+08, 3.73799e+08, 3.5264e+08, 3.32679e+08, 3.13848e+08, 2.96083e+08, 2.79324e+08, 2.63513e+08, 2.48597e+08, 2.34526e+08, 2.21251e+08, 2.08727e+08, 1.96912e+08, 1.85766e+08, 1.75251e+08]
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
