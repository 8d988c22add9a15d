# The central cells after extraction

Run: `.ci/run` on a clean clone of main at commit 095b599, 2026-12-25 (signoff 1.6c, ngspice-45, Magic 8.3.629, xschem 3.4.7, the kit's combined ngspice library),
report build/signoff/bandgap/report.json and spec/values.csv of that run; a second `.ci/run` on
a clean clone at commit 290c293 gave the same values in spec/values.csv. Verdict: SIGNOFF OPEN,
with every failing item on signoff/pending. The sizing is design/sizing.toml's provisional one.

| check | midvbe_pnp8 | midvbe_rarray |
|---|---|---|
| drc (KLayout deck and Magic's full rules) | no violation | no violation |
| lvs | 35 devices and 5 ports match | 77 devices and 39 ports match |
| pex | 22.28 fF of wiring (parasitics "c") | 202 fF and 1974 resistors of wiring (parasitics "rc") |
| area (signoff's figure) | 1549.7 um2 | 2255.3 um2 |

Fault pnp_shorted: caught by lvs of midvbe_pnp8 ("the ports E2 and VSS are shorted").

Rows of the project's own, on the extracted cells, at the five locked corners (%):

| row | limit | tt | ss_cold_2v4 | ff_hot_5v0 | sf_hot_2v4 | fs_cold_5v0 |
|---|---|---|---|---|---|---|
| dvbe_pnp8: VBE1 - VBE2 against eta V_T ln 8 | +-2 | 1.096 | 1.114 | 1.194 | 1.153 | 1.135 |
| rratio_r2: R2/R1 against 20/2 | +-0.5 | -0.066 | -0.061 | -0.074 | -0.074 | -0.061 |
| rratio_r2x: R2' end to end over R1 against (19 + 64/34)/2 | +-0.5 | -0.052 | -0.049 | -0.057 | -0.057 | -0.049 |
| rratio_r2x16: R2' to TAP16 over R1 against (19 + 32/34)/2 | +-0.5 | -0.057 | -0.053 | -0.062 | -0.062 | -0.053 |

Worst: dvbe 1.194 % at ff_hot_5v0; rratio -0.074 % (R2/R1) at ff_hot_5v0 and sf_hot_2v4.

Reading the figures:
- dvbe sits about 1.1 % above the hand value at every corner. The hand value takes equal
  collector currents; the bench forces equal emitter currents, and the eight Q2 units run at an
  eighth of Q1's current density, where the card's recombination base current (ise, ne = 1.64)
  is a larger share, so Q2 passes less collector current and VBE2 is lower. This is why the fit
  (step 2 of the plan) reads the collector current, not the forced emitter current.
- The ratios are short by 0.05 to 0.07 %, mostly the metal2 links' resistance (the same rows
  read -0.011 to -0.015 % in the first whole `signoff run signoff/bandgap.toml` of the same
  layouts, 2026-12-25, on the working tree before the first commit, when the resistor array
  still had parasitics "c"); R1's one
  link crosses about half the row. Mismatch was not simulated for these rows.
