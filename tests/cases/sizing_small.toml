# A second sizing, unlike the project's, for the netlist tests: other counts, width and length.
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
