# Midvbe

Midvbe is an equation-based sizing tool for bandgap references, written in Python 3.11, and the
reference it sizes: a trimmed bandgap and its PTAT bias core in SKY130 (pfet_g5v0d10v5,
nfet_g5v0d10v5, pnp_05v5 and res_xhigh_po), drawn in Magic, for a mixed-signal group that needs
one reference that holds on a 2.4 V supply, over 2.4 to 5.0 V and -40 to 125 C.

## The two commands

    make         # the main job: install, render, netlist, layout, then the sign-off
    make test    # the tests (pytest)

Both set up what they need on a fresh machine (a virtualenv in .venv with numpy, scipy, sympy,
spicelib and pytest). Other targets: `make install`, `make render` (fills the templates with
design/sizing.toml), `make netlist` (xschem), `make layout` (Magic), `make signoff`, `make lock`
(copies the locked specification while working; never used by CI), `make clean`.

## Tools it needs

On PATH: python3 (3.11), xschem, magic, netgen, klayout, ngspice, and **signoff**, the sign-off
command, which judges what the project builds (DRC, LVS, extraction, the specification's rows over
corners and mismatch, and the planted faults). `PDK_ROOT` must hold sky130A. `.ci/run` is the whole
CI job: it installs the Debian packages and the virtualenv, runs `make test`, builds every netlist
and layout, runs `signoff run signoff/bandgap.toml`, and prints signoff/pending.

**Only a last line of `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that everything that
failed is on the list of open items, signoff/pending, which CI prints: a row for every row of
the specification not met yet and for every part of the plan not built yet.

## Where things are

| folder | what |
|---|---|
| midvbe/ | the sizing tool; built so far: the sizing file's reader and `python -m midvbe render` |
| design/ | sizing.toml (the one parameter file; provisional until the sizer writes it), sizing.spice (generated) |
| templates/ | xschem templates that render fills |
| xschem/ | schematics: midvbe_pnp8 (drawn), midvbe_rarray (generated from its template) |
| layout/ | Magic Tcl, one script per cell: pnp8.tcl, rarray.tcl; shared procedures in layout/lib/ |
| benches/ | ngspice decks that signoff runs at every corner on the extracted cells |
| signoff/ | bandgap.toml, the locked bandgap.limits.toml (an unchanged copy), pending |
| tests/ | pytest; cases/ the project's own inputs, fixtures/ files from elsewhere, faults/ planted bugs |
| docs/ | review.md, the design review's findings and the runs that close them; reports/ |
| doc/ | design_review.rst, cases of the second review of the plan |
| build/ | everything built (not in git) |

## The central cells

- **midvbe_pnp8**: the PTAT core's PNPs, pnp_05v5_W3p40L3p40 from the kit's device generator. Q1 at
  the centre of a 3x3 common centroid, the eight Q2 units around it, Q3 and Q4 beside it, a full
  ring of dummies, a substrate guard ring. Ports E1 E2 E3 E4 VSS (bases and collectors on VSS).
- **midvbe_rarray**: unit res_xhigh_po of one width in one row. R1, R2 and R2' interdigitated so
  that each group's centroid is the row's centre, a dummy at both ends, a substrate guard ring.
  R2' is n_r2x_low units from R2XM up to TAP0, then a tapped section of 32 units in series (tap k at
  the foot of unit k) shunted by n_shunt units from TAP0 to R2XP. The shunt keeps one unit
  everywhere while making the trim step a small fraction of a unit: at I near 2 uA and K near 10,
  taps on a plain string of units would step by a whole unit, 27 mV at VREF, some 17 times the
  step that the plan's trim range of about +-2.5 % of VREF in 32 codes needs.

Their benches (benches/dvbe.spice, benches/rratio.spice) and the figures of the run that signed
them through drc, lvs and pex are in the report "The central cells after extraction" (docs/reports/).
