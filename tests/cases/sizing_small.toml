# ----------------------------------------------------------------------------------------------
# tests/cases/sizing_small.toml: a second sizing for the netlist tests
# ----------------------------------------------------------------------------------------------
# Unlike the project's: other counts, width and length.
[bias]
i_ua = 1.0
[pnp]
n = 8
m1 = 2
[rarray]
w_um = 0.69
l_um = 12.5
n_r1 = 4
n_r2 = 36
n_r2x_low = 33
n_tap = 32
n_shunt = 4
[mirror]
w_um = 30.0
l_um = 10.0
n_series = 4
master_w_um = 25.0
tail_w_um = 27.85
[amp]
pair_w_um = 100.0
pair_l_um = 20.0
pair_n = 4
load_w_um = 24.0
load_l_um = 20.0
load_series = 8
stage2_w_um = 43.08
