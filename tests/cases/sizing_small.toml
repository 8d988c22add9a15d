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
r1_series = 4
r1_strings = 1
n_r2 = 36
n_r2x_low = 33
fine_series = 2
fine_strings = 3
n_tap = 32
shunt_series = 4
shunt_strings = 1
[mirror]
w_um = 30.0
l_um = 10.0
n_series = 3
r_l_um = 15.0
r_series = 12
r_strings = 3
[amp]
pair_w_um = 100.0
pair_l_um = 20.0
pair_n = 4
sink_w_um = 40.0
sink_l_um = 10.0
sink_series = 4
sink_diode_w_um = 10.0
sink_replica_w_um = 2.0
casc_w_um = 10.0
casc_l_um = 1.0
casc_diode_w_um = 2.0
casc_diode_l_um = 10.0
casc_diode_series = 3
top_w_um = 8.0
top_l_um = 10.0
top_series = 3
clamp_w_um = 30.0
clamp_l_um = 10.0
bleed_w_um = 1.0
bleed_l_um = 10.0
bleed_series = 3
[amp_bias]
n_w_um = 10.0
n_l_um = 2.0
n_ratio = 4
rb_units = 9
rb_l_um = 5.0
p_w_um = 2.0
p_l_um = 10.0
start_w_um = 40.0
tail_units = 4.0
sink_units = 1.0
clamp_units = 3.0
replica_units = 0.25
casc_units = 0.5
tail_replica_units = 0.25
bleed_units = 0.25
