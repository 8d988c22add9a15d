# A configuration of its own for one probe deck (case 2 of the second review), never the sign-off.
include = "signoff/bandgap.limits.toml"
name = "probe_reset"
[library]
cells = ["midvbe_rarray"]
layout = ""
schematic = "build/netlist/{cell}.spice"
[[bench]]
name = "reset"
deck = "tests/cases/probe_reset/reset.spice"
