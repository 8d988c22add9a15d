# ----------------------------------------------------------------------------------------------
# study.toml: the loop study's candidates under the project's benches
# ----------------------------------------------------------------------------------------------
# A configuration of its own for probe netlists, never the sign-off. tests/cases/loop_study/run.sh
# calls it with the candidate's folder (cand), its copy of the benches and its resistor array.
include = "signoff/bandgap.limits.toml"
name = "loop_study"

[vars]
cand = "c1"
benches = "build/study/c1/benches"
rarray = "build/netlist/midvbe_rarray.spice"

[library]
cells = [
  "midvbe_pnp8", "midvbe_rarray", "midvbe_mirror", "midvbe_amp", "midvbe_start", "midvbe_trimsel",
  "midvbe_bgr",
]
layout = ""
schematic = "tests/cases/loop_study/$cand/{cell}.spice"

[[cell]]
name = "midvbe_pnp8"
schematic = "build/netlist/midvbe_pnp8.spice"

[[cell]]
name = "midvbe_rarray"
schematic = "$rarray"

[[cell]]
name = "midvbe_trimsel"
schematic = "build/netlist/midvbe_trimsel.spice"

# ---- the crossings of signoff/crossings.toml

[[corner]]
name = "ss_cold_5v0"
process = "ss"
vdd = 5.0
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_cold_2v4_rlow"
process = "ss"
vdd = 2.4
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_2v4"
process = "ff"
vdd = 2.4
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_5v0_rhigh"
process = "ff"
vdd = 5.0
temp = 125
res = "high"
cap = "high"

# ---- the project's benches, copied by run.sh with the candidate's starting guess and loop deck

[[bench]]
name = "iq"
deck = "$benches/iq.spice"

[[bench]]
name = "startup"
deck = "$benches/startup.spice"
post = "python3 benches/startup.py"

[[bench]]
name = "loop"
deck = "$benches/loop.spice"
post = "python3 benches/loop.py"

[[bench]]
name = "psrr"
deck = "$benches/psrr.spice"

[[spec]]
name = "amp_vos"
figure = "iq.va_vb_mv"
max = 0.15
unit = "mV"
samples = 40
statistic = "sigma"
corners = ["tt"]
stretch = true
reason = "a mismatch row: the sign-off draws its samples at the typical corner"
about = "sigma over 40 mismatch samples of va - vb, which the loop holds at the op-amp's input offset"

[[bench]]
name = "pd"
deck = "$benches/pd.spice"
