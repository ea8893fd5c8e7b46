# Hand case: g_ms R_s = 1, gamma / alpha = 0.9, R_p = 500 ohm, other terms 0.1 at 290 K
# drain_noise is 0.9 (4 k 290 K) g_m, and stage_noise gives 0.1 through the 0.01 A/V transfer from 50 ohm.
temperature_k = 290.0
frequency_hz = 868.3e6
g_m = 0.02
g_mb = 0.0
g_ds = 0.0
g_d0 = 0.02
drain_noise = 2.882795112e-22
c_gs = 0.2e-12
delta = 0.0
correlation = 0.0
y_in_re = 0.02
y_in_im = 0.0
y_mid_re = 0.02
y_mid_im = 0.0
r_source = 50.0
x_source = 0.0
g_choke = 0.0
r_gate = 0.0
pad_gain = 1.0
g_drain = 0.02
r_p = 500.0
z_drain = 500.0
follower_noise = 0.0
stage_noise = 8.0077642e-24
stage_transfer = 0.01
generator_ohm = 50.0
