# A model parameter set near the tt fit, from which the tests make block data and fit it back.
c_pad = 0.56e-12
c_in = 75e-12
c_x = 3e-12
g_1 = 3.2e-3
a_1 = 6.0
tau_o1 = 0.28e-9
tau_fb = 150e-9
g_5 = 12.5e-3
tau_5 = 40e-12
a_5 = 0.95
tau_g5 = 0.4e-6
c_b1 = 1.0e-12
i_unit = 2.25e-6
pedestal = 9.2
mirror = 4.0
i_ref = 225e-6
gm_ref = 8.5e-3
alpha = 0.87
share = 0.35
tau_8 = 90e-12
c_gin = 40e-15
c_7 = 2e-12
c_g7 = 1.8e-12
g_r7 = 65e-6
c_m = 55e-15
c_8 = 4e-12
c_g8 = 0.3e-12
g_r8 = 90e-6
g_o2 = 50e-6
g_o2_per_amp = 0.65
c_o2 = 0.27e-12
r_s = 350.0
c_s = 0.85e-12
tau_cc = 0.14e-6
a_ob = 0.95
g_fn = 6.7e-3
tau_fn = 30e-12
c_out = 0.16e-12
r_tap = 90.0
c_tap = 0.32e-12
tau_ct = 0.48e-6
a_t = 0.87
g_ft = 0.12
tau_ft = 0.13e-9
c_tout = 2.2e-12
g_keep = 0.67e-3
noise_in = 6.7e-22
noise_o2 = 1e-23
noise_o2_per_gm = 2e-20
noise_out = 5e-22
out_dc = 0.7
tout_dc = 0.85
