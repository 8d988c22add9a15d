# The central cells after extraction

## 1. The first sign-off, with Q1 as one unit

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

## 2. The array as 4:32

midvbe_pnp8 was redrawn with Q1 as m1 = 4 units, the middle 2x2 of a 6x6 common-centroid core,
and Q2 as the 32 units around them (design review, DR-15). Q3 and Q4 sit in their own columns
either side of the core, and a ring of dummies closes the 8x10 grid. Each core row carries one
metal2 strap a group, E2's rows join on two metal3 columns and a bar under the core, and E1's two
rows join on one metal3 column at the centre.

Run: `.ci/run` on a clean clone of main at commit 147d6dd, 2026-12-25 (signoff 1.6c, ngspice-45,
Magic 8.3.629, xschem 3.4.7), report build/signoff/bandgap/report.json and spec/values.csv of that
run. Verdict: SIGNOFF OPEN, with every failing item on signoff/pending. The other figures of this
section name their own runs.

| check | midvbe_pnp8 (m1 = 4) |
|---|---|
| drc (KLayout deck and Magic's full rules) | no violation |
| lvs | 80 devices and 5 ports match |
| pex | 63.68 fF of wiring (parasitics "c") |
| area (signoff's figure) | 3464.4 um2 (drawn 65.4 x 52.52 um) |
| fault pnp_shorted | caught by lvs ("the ports E2 and VSS are shorted") |

The rows on the extracted cell, at the five locked corners, are given below (dvbe_pnp8 in %).

| row | limit | tt | ss_cold_2v4 | ff_hot_5v0 | sf_hot_2v4 | fs_cold_5v0 |
|---|---|---|---|---|---|---|
| dvbe_pnp8: VBE1 - VBE2 against eta V_T ln 8 | +-2 | 1.229 | 1.391 | 1.201 | 1.162 | 1.423 |

dvbe rose by about 0.13 % at tt against the 1:8 cell. The bench still forces 1 uA into each
group, and each of the 32 Q2 units now carries about 31 nA, where the recombination base current
takes a larger share of the emitter current.

The mismatch row pnpmm_nonptat is judged at tt over 40 samples, with sigma at most 100 uV. The
bench forces one PTAT current (2 uA at 27 C) into each group and prints the part of VBE1 - VBE2
that is not PTAT across -40..125 C. The table below gives the row's figure and the runs beside it.

| run | samples | sigma of the non-PTAT part |
|---|---|---|
| the CI run above, extracted (the row) | 40 | 99.46 uV |
| `signoff sim signoff/bandgap.toml pnpmm --samples 300`, extracted, same clone | 300 | 85.10 uV |
| the same with `--schematic` | 300 | 88.21 uV |
| tests/test_benches.py, plain ngspice at tt_mm, 40 draws by `reset` with rndseed 20261225 in .spiceinit, which did not hold the draws from run to run (see section 3) | 40 | 97.4 uV |
| by hand from the card's mm_is on IS and XTI (0.216 % a unit, XTI = 5) | | 84.7 uV |

The row is met, but its 40-sample figure lies near the limit. The 300-sample runs put the sigma
near 85 to 88 uV, and a 40-sample estimate of it spreads by about 11 % (one sigma). The hand value
counts IS and XTI only. The card's mismatch of beta (0.45 x 5.54 % a unit) moves the collector
current at a forced emitter current by 1/(1 + beta). With beta from 9 at -40 C to 24 at 125 C, this
adds about 21 uV at m1 = 4, so sqrt(84.7^2 + 21^2) = 87 uV. The test holds the plain-ngspice
figure within 30 % of the hand value. A sigma that left out the square root of the unit counts
would read 40 uV there.

The emitters' wire resistance stays negligible against VBE1 - VBE2 (54.4 mV at 27 C). By hand from
the kit's sheet and contact resistances (metal2 0.125 ohm/sq, metal3 0.047 ohm/sq, 4.5 ohm a via1
cut, 3.41 ohm a via2 cut, with 36 via1 cuts on each emitter and 4 via2 cuts at each row), the drop
from E1's port to the farther Q1 unit is about 3 uV at 2 uA, and from E2's port to its farthest
unit under 2 uV. The difference, some 1.5 uV, is 0.003 % of VBE1 - VBE2. The cell is extracted
with parasitics "c", so no sign-off figure includes it.

The placement and the layout script hold for every m1 that design/sizing.toml allows. In clean
clones of commit 147d6dd with m1 set to 1, 2 and 8, `make render netlist layout` and `signoff run
signoff/bandgap.toml --only drc,lvs` were run, with the results below.

| m1 | core | drawn | area | lvs |
|---|---|---|---|---|
| 1 | 3x3 | 46.08 x 33.2 um | 1549.7 um2 | 35 devices and 5 ports match |
| 2 | 3x6 | 65.4 x 33.2 um | 2196.0 um2 | 50 devices and 5 ports match |
| 4 | 6x6 | 65.4 x 52.52 um | 3464.4 um2 | 80 devices and 5 ports match |
| 8 | 6x12 | 104.04 x 52.52 um | 5503.4 um2 | 128 devices and 5 ports match |

DRC passed in each. These runs are not part of CI, where tests/test_pnp8_place.py places every m1
in tclsh and in Magic and checks the counts and the centroids.

## 3. The array as 8:64, chosen by the sizer

The sizer (step 3) writes m1 into design/sizing.toml. With the resistor counts that the array's
row can centre, the trim step grew to 0.350 %, and the sizer's predicted worst of 40 trimmed TCs
at the 90th percentile of sets reads 32.7 ppm/C for m1 = 4 against 30.3 ppm/C for m1 = 8
(design/sizing.toml, worst_tc_p90_tried_ppm; design review, section 4, S-5). It took m1 = 8: Q1 as the middle 2x4 of a 6x12 core and Q2 as
the 64 units around it. The cell and its benches are unchanged; the bench currents follow the
sizing's i_ua (1.348 uA).

Run: `.ci/run` on a clean clone of commit 20ab15d, 2026-12-25 (signoff 1.6c, ngspice-45, Magic
8.3.629, xschem 3.4.7), report build/signoff/bandgap/report.json and spec/values.csv of that run.
Verdict: SIGNOFF OPEN, with every failing item on signoff/pending. The array's counts and layout
are those committed with this text.

| check | midvbe_pnp8 (m1 = 8) |
|---|---|
| drc (KLayout deck and Magic's full rules) | no violation |
| lvs | 128 devices and 5 ports match |
| pex | 116.49 fF of wiring (parasitics "c") |
| area (signoff's figure) | 5503.4 um2 (drawn 104.04 x 52.52 um) |
| fault pnp_shorted | caught by lvs ("the ports E2 and VSS are shorted") |

The rows on the extracted cell, at the five locked corners, are given below (dvbe_pnp8 in %).

| row | limit | tt | ss_cold_2v4 | ff_hot_5v0 | sf_hot_2v4 | fs_cold_5v0 |
|---|---|---|---|---|---|---|
| dvbe_pnp8: VBE1 - VBE2 against eta V_T ln 8 | +-2 | 1.372 | 1.667 | 1.266 | 1.226 | 1.697 |

dvbe rose by about 0.14 % at tt against the 4:32 cell, for the reason given in section 2: each
of the 64 Q2 units now carries under 17 nA of the bench's 1 uA. The cold corners keep 0.3 % of
margin.

The mismatch row is given below with the runs beside it. The hand value scales as 1/sqrt(m1)
from section 2's: 84.7 uV x sqrt(4/8) = 59.9 uV.

| run | samples | sigma of the non-PTAT part |
|---|---|---|
| the run above, extracted (the row pnpmm_nonptat, at most 100 uV) | 40 | 61.03 uV |
| tests/test_benches.py, plain ngspice at tt_mm, 40 draws by `reset` with seed k for draw k (`setseed`), `make test` on the tree committed with this line | 40 | 59.7 uV |
| by hand from the card's mm_is on IS and XTI | | 59.9 uV |

The plain-ngspice rows of sections 2 and 3 first came from runs that set only rndseed in the
run folder's .spiceinit. Two runs of the same deck gave different draws, so those figures (97.4
and 64.2 uV) cannot be reproduced. The test now sets the seed of each draw with `setseed` before
`reset`, and two runs give the same figure.

The resistor array follows the new counts (R1 3, R2 30, R2' 26 + 32 in parallel with 10). In the
`.ci/run` of commit 20ab15d above it matched in lvs with 103 devices and 39 ports, carried 278.6 fF and 2691 resistors of
wiring, and covered 3008.7 um2. Its rows, at the five corners, are given below (%).

| row | limit | tt | ss_cold_2v4 | ff_hot_5v0 | sf_hot_2v4 | fs_cold_5v0 |
|---|---|---|---|---|---|---|
| rratio_r2: R2/R1 against 30/3 | +-0.5 | -0.111 | -0.100 | -0.126 | -0.126 | -0.100 |
| rratio_r2x: R2' end to end over R1 against (26 + 320/42)/3 | +-0.5 | -0.102 | -0.093 | -0.115 | -0.115 | -0.093 |
| rratio_r2x16: R2' to TAP16 over R1 against (26 + 160/42)/3 | +-0.5 | -0.103 | -0.094 | -0.118 | -0.118 | -0.094 |
