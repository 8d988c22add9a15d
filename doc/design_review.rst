Design review of Midvbe
=======================

1. Review table
---------------

Every finding of the design review of the plan (DR-1 to DR-22) and every case of the second
reading (section 3) has one row below. A row is closed only when its test or run has passed.

.. list-table::
   :header-rows: 1
   :widths: 8 24 12 22 24 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR-1
     - the sizer's alpha is taken from the card, while ngspice applies no tc1/tc2 to res_xhigh_po: sizer_tz misses by about 31 C
     - high: a binding row fails
     - the fit sweeps a unit resistor and the PNP's beta in ngspice; the model evaluates alpha at each T; the card's case is predicted beside it
     - fit half: tests/test_fit.py, test_fitted_resistor_against_a_second_run (the fitted R(T) against .op runs at -40, 27 and 125 C) and test_card_alpha_against_hand_values (1.56, 1.74, 1.99); sizer half: row sizer_dvdt <= 20 uV/C at tt, and tests/test_model.py, test_alpha_is_not_one
     - closed on the schematic: sizer_dvdt met at 8.2 uV/C on midvbe_bgr's schematic (section 4); held open for the layout (step 8) in signoff/pending
   * - DR-2
     - with the start-up device removed VREF sits near 0 V and t99 reads 0: the row passes a dead core
     - high: a fault passes
     - no t99 of its own for a case whose VREF ends outside 10 % of vref_target: it reads the case's span; t99 = max(0, ...); all nodes start at 0 V
     - fault no_startup caught at one corner or more; each case dead in turn reads its span (tests/test_step4_benches.py); t99 >= 0 at ff_hot_5v0
     - closed on the schematic: startup.py reads a case that ends outside 10 % as its span (500 us), so a dead core fails the row (signoff counts a run without a figure as an error, which no fault can pass through); no_startup caught by spec:startup in the clean-clone .ci/run of 4e37ab0 (52.5 to 500 us over the five corners with the fault, 26.3 to 43.0 us without it)
   * - DR-3
     - start-up after power-down is never judged
     - high: a failing mode is not run
     - the startup bench judges every case
     - both cases <= 50 us at every corner; no_startup fails case (b)
     - every case judged, one t99 printed (the largest); missed at every corner, 167 to 363 us with cases of 500 us (sections 5 and 7): open
   * - DR-4
     - a +-4.8 % trim restores a +10 % ratio fault, so tc_trimmed never catches it
     - high: a fault passes
     - range from the measured spread; the fault changes the drawn ratio only; a second entry fails sizer_vref_bgr
     - faults ratio_plus_10pct and ratio_plus_10pct_untrimmed caught; the faulted tc prints code 0
     - closed on the schematic: the range comes from the measured spread (section 11), and ratio_plus_10pct trims to code 0 at every corner, tc_trimmed 37.6 to 45.2 ppm/C (the tc bench at the five corners on a copy of commit 82be203 with the fault's patch; the clean-clone .ci/run of 6de4cfd catches it too); ratio_plus_10pct_untrimmed caught by sizer_vref_bgr (section 4); both layout halves wait for step 8
   * - DR-5
     - a trim target equal to the sizer's prediction spends the sizer rows' margin again: 32.5 to 40.5 ppm/C
     - high: a binding row fails
     - vref_target is the box-optimal VREF of a 32-code sweep; trim.ctl compares with vref_target + LSB/2
     - tc <= 20 ppm/C at the five corners; the chosen code equals the best of a 32-code sweep
     - built: ``make target`` takes code 18 (19.90 ppm/C, the least of the 32) and trim.ctl lands on it at tt; tc_trimmed reads 19.96 (tt), 20.89, 20.43, 28.69 (sf_hot_2v4, code 19) and 21.82 ppm/C, so the review's 20 ppm/C is missed at four corners while the row's 30 ppm/C holds (section 6): open
   * - DR-6
     - mirror mismatch gives 60 to 74 ppm/C at one sigma and no binding row sees it
     - high: a binding row is blind
     - mirror sigma(dI/I) budgeted; row tc_trimmed_mc binding
     - mctc at 40 samples in CI and 500 in `make mc`
     - built: mctc over the 40 samples of tc_trimmed_mc in CI and over 500 in ``make mc`` (section 11); the row misses on the schematic, one sample of 40 over 30 ppm/C (31.80 ppm/C, clean-clone .ci/run of 6de4cfd); open until the offset study (steps 7a and 7b)
   * - DR-7
     - a one-stage OTA tops out near 1.5 to 1.9 V, below the mirror gate at tt
     - high: the loop loses regulation
     - a second stage whose output reaches VDD - VSG
     - benches print va_vb_mv at tt, ff_hot_5v0, fs_cold_5v0; a goal holds it within 1 mV
     - closed on the schematic: row va_vb (line bench, 2.4 to 5.0 V) and its goal met at the five corners, worst -0.0112 mV at ff_hot_5v0; the sizer bench over -40..125 C reads at most 0.023 mV at any locked corner (section 5)
   * - DR-8
     - at ss_cold_2v4 VBE + VSG leave 0.24 V for a tail that needs 0.25 V
     - high: the tail leaves saturation
     - a wide weak-inversion input pair in its own n-well
     - benches print the tail's VSD; a goal holds it >= 0.35 V at ss_cold_2v4
     - closed on the schematic: row tail_vsd and its goal met, 0.548 V at ss_cold_2v4, the least of the five corners (section 5)
   * - DR-9
     - the tap switches lose their gate drive at ss_cold_2v4
     - high: trim codes stop moving VREF
     - tap selection into a node that carries no DC current; bridges at v(vdd) levels
     - the trim bench at ss_cold_2v4 with bridges at VDD: all 31 steps >= 0.5 LSB, each switch's on-resistance printed
     - closed on the schematic: trim_monotonic met at the five corners through the trim register, 0.9997 LSB at ss_cold_2v4, where the paths read 457 kohm (code 0) to 1.88 Mohm (code 31), each printed (section 7); held open for the layout (step 8) in signoff/pending
   * - DR-10
     - a PTAT-core cell that places the shared arrays fails LVS, separate arrays break the matching
     - high: LVS fails
     - cells follow the layout
     - signoff lvs clean for every cell; fault pnp_shorted caught
     - closed for the central cells: lvs of midvbe_pnp8 (35 devices, 5 ports) and midvbe_rarray (77 devices, 39 ports) clean and pnp_shorted caught, in the run of the report "The central cells after extraction"; every later cell is held to the same lvs check
   * - DR-11
     - supply current budgeted at tt reads about 1.95 times higher at ff_hot_5v0
     - high: a binding row fails
     - the sizer evaluates Iq at every corner, <= 22 uA at ff_hot_5v0
     - iq at the five corners; the sizer's ff_hot prediction within 10 % of the bench
     - closed on the schematic: iq_3v3 reads 5.59 to 12.50 uA at the five corners, and the sizer's 12.33 uA at ff_hot_5v0 is 1.4 % under the bench's 12.50 uA; the limit held by ``midvbe size`` and tests/test_sizer.py (22.0 passes, 22.01 fails, worst corner picked in both orders) (section 5)
   * - DR-12
     - a Miller op-amp driving the mirror gates cannot give 45 dB at 1 kHz and a stable loop
     - high: a binding row fails
     - the second stage sinks from a diode-connected master at VDD; dominant pole at the first stage
     - psrr and the loop bench at the five corners; own row phase margin >= 55 degrees
     - closed on the schematic: psrr_1k 52.96 to 56.38 dB and loop_pm 58.19 to 62.14 degrees at the five corners (section 5)
   * - DR-13
     - the op-amp takes about 52 us to charge its own input pair at ss_cold_2v4
     - high: a binding row fails
     - the start-up branch also feeds the op-amp's tail and load, and lets go on the first-stage current
     - the startup bench at ss_cold_2v4, cases (a), (b) and (c), with t99_us and the tail's settling time
     - the tail reaches 95 % within 1.7 to 15.8 us at the five corners, 9.1 us at ss_cold_2v4; t99 misses (section 5, L-3): open
   * - DR-14
     - the mirror's threshold mismatch leaves a slope after trim
     - medium: spends the TC budget
     - mirror sigma(dI/I) <= 0.15 % a leg; the sizer predicts the T^-1.19 term
     - mctc at 40 and 500 samples; the sizer's predicted sigma against the mctc spread
     - built: mctc over 40 samples in CI and 500 in ``make mc`` (section 11); tests/test_sizer.py holds the PNP part of the prediction against a 40-draw ngspice run. The sizer predicts the worst of 40 at 28.6 ppm/C (median of 200 sets) and 30.9 ppm/C (90th percentile, design/sizing.toml); the 40 samples of CI read 31.80 ppm/C at worst (clean-clone .ci/run of 6de4cfd) and the 500 of ``make mc`` 37.09 ppm/C, 14 of them over 30 ppm/C (doc/reports/mc500.md); open with DR-6
   * - DR-15
     - a single-unit Q1 spends the whole TC budget on its own XTI mismatch
     - high: tc_trimmed_mc fails
     - Q1 as m1 units (at least 4) and Q2 as 8 m1 units in one common centroid
     - row pnpmm_nonptat on the extracted midvbe_pnp8 (40 samples, sigma of the non-PTAT part <= 100 uV); test_pnpmm_sigma_against_the_card in tests/test_benches.py (within 30 % of the card's IS and XTI terms); mctc
     - array half closed: midvbe_pnp8 drawn as 4:32, pnpmm_nonptat met at 99.46 uV (85.1 uV over 300 samples) in the run of the report "The central cells after extraction", section 2; the sizer now chooses m1 = 8 (section 4, and that report's section 3); mctc built, open with DR-6
   * - DR-16
     - the loop of step 4 starts in 167 to 363 us against 50 us; 25 probe variants of its topology gave no case a under 75 us
     - high: a binding row fails
     - three candidates compared on probe decks (report "The loop for a 50 us start-up"); candidate C's loop at the present current (c1) chosen
     - the startup bench at the five corners and the four crossings, t99 at or under 40 us as the target; fault no_startup caught
     - closed on the schematic: startup met at the five corners, 26.3 to 43.0 us (clean-clone .ci/run of 4e37ab0), and at the four crossings, 26.7 to 38.9 us (the report "The regulating loop on the schematic", section 7); the target of 40 us is missed at ss_cold_2v4 only (S4-4); no_startup caught
   * - DR-17
     - the trim step of 0.35 % leaves sf_hot_2v4 one code from its optimum, 28.69 ppm/C
     - medium: spends the TC margin
     - the step at or under 0.15 %, the range from the measured spread
     - tc_trimmed at the five corners on the new step; the sizer reports the step and its TC cost
     - closed on the schematic: the step is 0.139 % of VREF (2.31 ppm/C for half a step, design/sizing.toml), and tc_trimmed reads 20.18 to 28.14 ppm/C over the five corners (sf_hot_2v4, code 24; clean-clone .ci/run of 6de4cfd); sf_hot_2v4 read 28.24 ppm/C on the 0.35 % step, so its TC is not the step's (section 11)
   * - DR-18
     - with R1 of three units the resistors' mismatch needs more range than 31 steps of 0.15 % span
     - medium: the range or the step misses
     - R1 from at least 12 units in series-parallel; the range wins where the spread needs more, with its TC cost reported
     - the measured spread of step 7 against the sizer's prediction; ratio_plus_10pct again
     - closed on the schematic: R1 is two strings of six units; the spread measured by ``make spread`` at commit 72c859a is -1.069 to +0.982 % about tt with a sigma of 0.272 % over 200 samples, against the sizer's prediction of 0.255 % (-1.063 to +1.112 % with the res corners); the range of 4.32 % spans it in 31 steps of 0.139 %, so the range did not have to win; ratio_plus_10pct caught (DR-4)
   * - DR-19
     - candidate A's start-up current into the tail ending with the kick leaves the pair's 44 pC to a 0.75 uA tail: some 59 us at ss_cold_2v4
     - high: the startup row fails
     - the start-up current into the tail stays on until the first stage carries current
     - the tail's time to 95 % in cases a and b at ss_cold_2v4
     - closed on the schematic: the chosen loop's tail comes from a bias cell of its own and its clamp, and no start-up current ends with the kick; the tail reaches 95 % in 22.9 and 24.5 us in cases a and b at ss_cold_2v4, and t99 reads 41.1 and 43.0 us there (clean-clone .ci/run of 4e37ab0)
   * - DR-20
     - raising the core's current 1.5 to 2 times puts the supply current at 18.6 to 24.8 uA at ff_hot_5v0, against 20 uA in the plan and 22 uA in the sizer
     - medium: a target missed, and two caps
     - one cap of 20 uA at every corner, every leg counted; C's factor bounded by it
     - a goal on iq_3v3 at 20 uA; the sizer's predicted iq at each corner beside the bench's
     - closed on the schematic: the sizer caps the supply current at 20 uA at every corner and counts every leg (midvbe/sizer/loop.py); [[goal]] on iq_3v3 at 20 uA met at 17.01 uA (ff_hot_5v0); the sizer predicts 8.26 to 17.22 uA against the bench's 8.30 to 17.01 uA at the five corners (clean-clone .ci/run of 4e37ab0)
   * - DR-21
     - mctc and mc as planned add some 24 minutes to CI on 2 cores
     - medium: CI overruns its budget
     - mctc sweeps the trimmed code only; mc judges one op at 2.4 V; start-up cases back to 200 us once t99 is 40 us or less
     - the CI time on 2 cores in each step's closing note
     - built: mctc sweeps the trimmed code only and mc judges one op at 2.4 V; their 40 samples took 1068 and 189 s of one core's time (``signoff sim`` of mctc and mc over 40 samples on the tree of 82be203, four runs at a time), about 10.5 minutes on 2 cores. ``.ci/run`` on a clean clone of 6de4cfd took 4194 s on 2 cores (spec 2257 s, faults 1159 s) while ``make mc`` ran on the machine's other six cores, over the plan's 60 minutes (midvbe:budget:ci_time in signoff/pending). The startup cases stay at 500 us (t99 43.0 us at ss_cold_2v4)
   * - DR-22
     - candidate A's cascode takes headroom from the input pair at ss_cold_2v4, or a lower load VGS raises the load's offset share
     - medium: offset or headroom budget missed
     - the pair's VSD and the cascode's VDS printed, with goals, for the chosen loop if A
     - two goals in signoff/bandgap.toml for the chosen loop, if A
     - closed on the schematic: the chosen loop (c1) has cascodes, so the two goals stand in signoff/bandgap.toml: the pair's VSD 1.674 V and the cascode's VDS 0.559 V at ss_cold_2v4 (clean-clone .ci/run of 4e37ab0); at the crossing ss_cold_2v4_rlow 1.666 and 0.504 V
   * - Case 1
     - a dead start-up case hidden by the other case's figure
     - high: a fault passes
     - one t99_us, the largest, printed only when every case ends within 10 %
     - the startup bench with each case dead in turn
     - closed: tests/test_step4_benches.py (each case dead in turn, 10.01 % and 9.99 % from the reference, unequal times in every order, a missing and a duplicated case)
   * - Case 2
     - a new mismatch sample at every trim step
     - high: trimmed rows judge a mixed part
     - none needed under the sign-off command
     - probe tests/cases/probe_reset, section 3.2
     - closed: the probe tests/cases/probe_trim (three samples through trim.ctl) echoes one value of Q1's VBE at every step of a sample and a different one in each sample (section 6)
   * - Case 3
     - the trim threshold lands one code low
     - medium: half an LSB of TC
     - compare with vref_target + LSB/2
     - trim.ctl on a staircase deck
     - closed: tests/test_trim.py (a staircase deck: the target on a code, just either side of four midpoints, a tie, below code 0 and above code 31)
   * - Case 4
     - the trim range leaves out the shift that real resistors need
     - medium: silicon may not trim
     - cover the spread around both targets
     - the trim range from the spread
     - closed on the schematic: the range covers the measured spread and the margin around the ngspice target and the predicted silicon target (section 11)
   * - Case 5
     - restart after a power-down is neither ensured nor tested
     - high: a failing mode is not run
     - PD pulls va, vb and VR_PTAT to VSS; a third start-up case
     - startup case (c)
     - built: PD pulls va, vb, VR_PTAT, vtop and VREF to VSS; case (c) restarts at every corner, t99 130 to 193 us, inside the startup row's miss (section 5): open

2. The device fit (DR-1, fit half)
-----------------------------------

``make fit`` sweeps a unit res_xhigh_po (w = 1.41 um, l = 9.1 um) from -40 to 125 C in ngspice
and records R(T) as ngspice simulates it, beside the card's tc1 and tc2, which ngspice 45 does not
apply. It also records beta(T) of both PNPs at their fitted currents. The tests named in the DR-1
row hold the fitted R(T) against a second ngspice run and the card's alpha against the hand values.
Step 3's model is to evaluate alpha at each temperature from these records.

3. Cases from a second reading of the plan
------------------------------------------

Five cases were found by reading the plan and the specification, after the first design review.
Each is entered here in the project's words, with what was run for it. None of the parts the cases
bear on (the start-up branch, the trim algorithm, the trim range, power-down) is built yet, so each
case's rule is written into that part's open item in signoff/pending, where it stays until the part
is built and the case is run against it.

3.1 Case 1: a dead start-up case hidden by the other case's figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Holds for the plan. The startup bench prints ``t99_us`` once for each case, and a case whose VREF
is not within 10 % of vref_target at 200 us prints nothing. The sign-off judges every value that
is printed, so a block that never starts on a plain power-up but starts when PD falls would print
one passing figure and meet the row. Rule for the bench: print a single ``t99_us``, the larger of
the cases, and only when every case ends within 10 % of vref_target; test it with each case dead
in turn. Nothing was simulated: the bench does not exist yet.

3.2 Case 2: a new mismatch sample at every trim step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Does not hold under the sign-off command, by the probe below; to be shown again on trim.ctl. In a
plain ngspice run, ``reset`` evaluates the kit's mismatch terms anew; the sign-off command states
that a run keeps its sample across ``alterparam`` and ``reset``. The probe
tests/cases/probe_reset/reset.spice reads R1 and R2/R1 of midvbe_rarray (schematic netlist) after
three ``alterparam``/``reset`` steps in one run. Run: ``signoff sim
tests/cases/probe_reset/probe_reset.toml reset --schematic --samples 3`` on 2026-12-25: in each
sample the three steps gave the same R1 to every printed digit (27164.2157, 26893.2131 and
27167.2448 ohm in samples 1 to 3), and R2/R1 moved by 0 ppm, while the samples differ from each
other. trim.ctl, when written, prints one device's mismatch value at each step and in the final
sweep, as the case asks.

3.3 Case 3: the trim threshold lands one code low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Holds for the plan, by reading: successive approximation that keeps a bit while VREF is below
vref_target - LSB/2 ends on the highest code below that threshold, 0.5 to 1.5 LSB under the
target, not within 0.5 LSB of it. Rule for trim.ctl: compare with vref_target + LSB/2 and keep a
bit when VREF is at or below it; test with the target exactly on a code and just either side of
a midpoint. Nothing was simulated: trim.ctl does not exist yet.

3.4 Case 4: the trim range leaves out the shift that real resistors need
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Holds for the plan, by a hand calculation. With the model card's coefficients (tc1 = -1.47e-3 -
5e-7 x 2000 = -2.47e-3 /C, tc2 = 2.7e-6 /C^2, Tnom 25 C) a resistor is 1.17 times its 25 C value
at -40 C and 0.78 times at 125 C. The PTAT current rises by the inverse, and V_BE with it: about
-3 mV at -40 C and +8 mV at 125 C against 27 C, some 70 uV/C, which asks for about 21 mV less
PTAT voltage at 27 C, near 1.8 % of VREF, beyond what the ngspice spread alone sets the range
for. Rule for the trim range (step 6): cover the measured spread around both the ngspice target
and the predicted silicon target; if ratio_plus_10pct then no longer saturates the trim, list it
as the plan's fault table allows.

3.5 Case 5: restart after a power-down is neither ensured nor tested
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Holds for the plan, by reading: PD high turns the mirror and op-amp off but nothing discharges va
and vb, whose large input gates hold charge for well over a millisecond; a start-up branch that
senses va can take the core as running when PD falls and leave it off, and both start-up cases
begin from 0 V, so the row would pass. Rule for the core and its bench: PD pulls va, vb and
VR_PTAT to VSS; a third start-up case settles the core, raises PD briefly, lowers it, and times
t99 from PD's fall against the same limit. Nothing was simulated: the core does not exist yet.

4. The sizer (step 3)
---------------------

``make size`` writes design/sizing.toml from the model of section 2's fit, and render draws
midvbe_mirror, midvbe_amp, midvbe_start, midvbe_trimsel and midvbe_bgr from it. The sizer bench,
benches/sizer.spice with its post script benches/sizer.py, runs midvbe_bgr's schematic at code 16
and tt and prints the five sizer rows, va_vb_mv and the op-amp tail's least VSD. Run: ``.ci/run``
on a clean clone of commit f84804a, 2026-12-25, and ``signoff sim signoff/bandgap.toml sizer
--schematic`` on the same tree: tz_err_c +0.29, vref_err_mv -0.12, tz_ptat_err_c +0.34,
vref_ptat_err_mv -0.17, dvdt_err_uv_per_c 8.2, va_vb_mv 0.0057, tail_vsd_v 1.48. Before the model
took in the mirror's legs (S-3), the same schematic read -4.12, -1.93, -3.73, -1.81 and 13.5
(``.ci/run`` on a clean clone of commit 20ab15d). In the run of f84804a, fault
ratio_plus_10pct_untrimmed was caught by sizer_vref_bgr at +53.5 mV.

The work found the cases below. Each has a row in the table that follows.

.. list-table::
   :header-rows: 1
   :widths: 8 24 12 22 24 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S-1
     - a ``.dc temp`` sweep of midvbe_bgr falls back to gmin stepping at some steps, and there the kit's res_xhigh_po body (a resistor whose value is an expression of its own voltage) can leave a node near -7e7 V in a solution that ngspice accepts: VREF read 0.90 V at -35 C, and dvdt 32462 uV/C (whole ``signoff run signoff/bandgap.toml`` on the working tree of 2026-12-25 before commit effc8fa, with that tree's ``.dc temp`` deck)
     - high: a bench figure is garbage
     - one operating point a temperature from a .nodeset near the regulated state, reltol 1e-6; the post script refuses the sweep when ``|va - vb|`` passes 1 mV at any point
     - tests/test_sizer_bench.py, test_a_point_that_does_not_regulate_refuses_the_sweep (0.99 mV passes, 1.01 mV fails); the sizer bench above
     - closed
   * - S-2
     - junction leakage of the tap switches at R2''s taps takes current from the string at 125 C: VREF's slope 20 uV/C below the model at 120 C with 1 um switch NMOS
     - medium: spends the sizer_dvdt margin and the hot end of tc_trimmed
     - switch NMOS at the kit's least width (0.42 um): 8.2 uV/C at 120 C; the 20 uV/C at 1 um and the under 1 uV/C that wider PMOS of the gate (2 to 3 um) moved it by were read in plain ngspice runs of the sizer deck on copies of midvbe_bgr's netlist with the widths edited, 2026-12-25 before commit effc8fa, not kept
     - the sizer bench above (8.2 uV/C worst, at 120 C; VR_PTAT, with no switches, within 1.7 uV/C)
     - open: the hot end of tc_trimmed at ff_hot_5v0 and sf_hot_2v4 is to be read by the tc bench (step 5); the pull-down on vtop added in step 4 (section 5) moved the sizer bench's figure to 11.7 uV/C
   * - S-3
     - M3 and M4 run at a VSD 0.6 V above M1's and M2's; the mirror's output conductance sets their current about 0.3 % low, which the first model left out
     - low: -1.9 mV and about -5 uV/C against the prediction, inside the rows
     - the sizer reads M3 and M4 against M2 from an ngspice run of the chosen stack at the model's drain voltages, and the model carries the ratio at each T (-0.287 % and -0.319 % at 27 C)
     - tests/test_sizer.py, test_mirror_ratio_against_the_mirror_cell (midvbe_mirror's schematic reads -0.2873 % and -0.3191 %); tests/test_model.py, test_mirror_ratio_by_hand; the sizer bench above (-0.12 mV, +0.29 C)
     - closed
   * - S-4
     - the resistor array's mirror-symmetric row centres one odd group only; the sizer's first counts (R1 3, R2' 27 + 32 parallel 7) made ``make layout`` fail
     - high: the layout cannot be built
     - the sizer keeps at most one odd count among R1, R2, R2''s lower part and its shunt
     - tests/test_sizer.py, test_array_row_takes_one_odd_group and test_committed_sizing_is_drawable; ``make layout`` in CI
     - closed
   * - S-5
     - with drawable counts the trim step grew to 0.350 %; the predicted worst of 40 trimmed TCs of m1 = 4 reads 32.7 ppm/C at the 90th percentile of sets (design/sizing.toml, worst_tc_p90_tried_ppm), and tc_trimmed_mc asks 30 ppm/C of every one of its 40 samples
     - medium: tc_trimmed_mc at risk
     - the sizer chooses m1 by the 90th percentile and takes m1 = 8: 30.3 ppm/C (28.5 median; 23.1 with the PNPs alone); the op-amp's offset is the largest term left
     - design/sizing.toml's budget; pnpmm_nonptat and dvbe_pnp8 on the 8:64 cell in CI
     - open: 30.3 ppm/C is over the limit at the 90th percentile; tc_trimmed_mc is judged in step 7
   * - S-6
     - the sizer bench's zero-TC search counted a zero that falls exactly on a grid point twice
     - medium: a figure goes unmeasured
     - a zero on a grid point and a sign change between points are counted apart
     - tests/test_sizer_bench.py, test_zero_tc_on_and_between_grid_points
     - closed
   * - S-7
     - the sizer bench run at the other locked corners (a probe; its rows are judged at tt only) finds the loop out of regulation at 2.4 V and cold: va - vb = -138.2 mV at -35 C at ss_cold_2v4 and -94.3 mV at -40 C at sf_hot_2v4; at fs_cold_5v0 ``|va - vb|`` grows to 0.43 mV at 125 C and VREF turns up there
     - high: line_reg, tc_trimmed and startup would fail at those corners
     - the points were non-physical: M0 sourced 1.46 uA into pgate with nothing to sink it. Every op of the block now starts from benches/bgr_nodeset.inc, a guess of va, vb, the tail, pgate and the op-amp's inner nodes that follows va with temperature (section 5, L-5)
     - the same probe on the tree of commit d749cbd, 2026-12-25: every point of the four sweeps regulates, ``|va - vb|`` at most 0.023 mV (fs_cold_5v0), tail VSD at least 0.498 V (sf_hot_2v4)
     - closed
   * - S-8
     - the tests' 40-draw mismatch runs in plain ngspice (tests/test_benches.py and tests/test_sizer.py) set only rndseed in the run folder's .spiceinit; two runs of one deck gave different draws, and a clean-clone ``.ci/run`` of commit 174ef38 failed test_trimmed_tc_against_a_40_draw_pnp_run (sigma 0.59 against 1.13 ppm/C) where the working tree had passed
     - high: a test's figure is not reproducible
     - ``setseed`` with seed k before the ``reset`` of draw k (small seeds, because $& prints six digits)
     - two runs of each test give the same figures (59.7 uV and 1.05 ppm/C); the clean-clone ``.ci/run`` that follows
     - closed

5. The regulating loop (step 4)
-------------------------------

The op-amp, the mirror, the start-up and power-down were sized and simulated at the five locked
corners on midvbe_bgr's schematic, with the line, iq, psrr, pd, noise, startup and loop benches.
The report "The regulating loop on the schematic" gives the design and every figure. Run:
``signoff run signoff/bandgap.toml`` on the tree of commit d749cbd, 2026-12-25, verdict SIGNOFF
OPEN. The work found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 8 24 12 22 24 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - L-1
     - the tail leg's gate on pgate carries the loop's signal into the tail as a common-mode current that the load mirror cancels only below its pole; near the crossing it is about as large as the differential current and of the opposite sign: phase margin -14 degrees at tt with step 3's op-amp, and a start-up that rings for hundreds of microseconds (loop probe on the schematic of commit a8abffd)
     - high: the loop is unstable
     - the tail leg's gate TAILG follows pgate through 60 res_xhigh_po units and 11 MIM units to VDD (about 35 us); the second stage copies the load's stack at the load's current density, M0 at 1.3 times the branch current, compensation of 6 MIM units through 12 resistor units
     - loop bench: 58.19 to 62.14 degrees at the five corners, 58.62 to 62.04 at the four crossings; without the filter 36 to 42 degrees (probe, the report's section 4)
     - closed on the schematic
   * - L-2
     - with step 3's load (8 x 24/20) the input pair's VSD at ff_hot_5v0 was 0.11 V: loop gain 24 dB and an offset of -0.83 mV (loop probe)
     - high: the offset spends the TC budget at hot
     - the sizer keeps 0.3 V of VSD for the pair at tt over -40..125 C (was 0.15 V) and chose 8 x 48/20
     - loop bench 37.3 dB and va_vb -0.0112 mV at ff_hot_5v0
     - closed on the schematic
   * - L-3
     - the start-up row is missed at every corner: t99 167 to 363 us against 50 us (154 to 199 us with the first 200 us cases, D-3). The loop crosses 0 dB near 5 kHz and TAILG's filter recovers slowly after the start-up lets go
     - high: a binding row fails
     - none in step 4's topology; the loop study (step 4a) chose a folded-cascode loop with its own bias and degenerated mirror legs, which step 4b built
     - startup bench at the five corners and at the four crossings
     - closed on the schematic by the loop of step 4b (DR-16): t99 26.3 to 43.0 us at the five corners (clean-clone .ci/run of 4e37ab0)
   * - L-4
     - a transient with ``uic``, or vtop floating in power-down, let ngspice accept a node inside R2' near -1e7 V and VREF at 5.95 V on a 5 V supply (startup case b at fs_cold_5v0); the kit's res_xhigh_po body turns its resistance negative past some 78 V a unit
     - high: a bench figure is garbage
     - cases a and b start from an op with every source at 0 V; power-down pulls vtop to VSS
     - startup bench: a figure at the five corners and the four crossings, each case ending between 1.109 and 1.235 V
     - closed
   * - L-5
     - an op from a loose guess landed on non-physical solutions, and fault ratio_plus_10pct_untrimmed's sizer run stopped on an ngspice error ("out of range for ^" in R2''s body) in a whole run on the working tree of 2026-12-25 before commit f0d8938, so the fault went uncaught
     - high: a fault passes
     - benches/bgr_nodeset.inc, a guess of the regulating point that follows va with temperature; the sizer bench takes it at each temperature through alterparam and reset
     - whole run of d749cbd: ratio_plus_10pct_untrimmed caught by sizer_vref_bgr at +53.5 mV
     - closed
   * - L-6
     - the op-amp's offset reads sigma 0.158 mV over 40 mismatch samples at tt (row amp_vos), over the error budget's 0.15 mV; the sizer predicts 0.143 mV
     - medium: spends the TC budget, whose 90th percentile already reads 30.3 ppm/C
     - none yet: a larger pair or load adds to an area already over its row
     - row amp_vos (stretch) in every whole run
     - open; the folded-cascode loop reads 0.197 mV over 40 samples at tt against the sizer's 0.178 mV (clean-clone .ci/run of 4e37ab0); midvbe:budget:amp_vos in signoff/pending
   * - L-7
     - the sizer's gate area of the block is 118,532 um2 against the area row's 50,000 um2 (stretch); the op-amp takes 88,211 um2, the second stage alone 35,891 um2
     - low: a stretch row
     - none yet: the area row is judged on the layout (step 8)
     - design/sizing.toml, budget gate_area_um2
     - open; in midvbe:todo:cell:midvbe_bgr. The folded-cascode loop has 70,160 um2 of gate in the mirror, op-amp and start-up, and 21,850 um2 of resistor body (`make size` of commit 4e37ab0)
   * - L-8
     - the sizer's supply current leaves out the start-up pull-up, 0.22 uA at tt and more at 5 V
     - low: the prediction reads 1.4 % under the bench at ff_hot_5v0
     - the sizer reads every branch from an ngspice run of the bias cell's legs at each corner, with the pull-ups and NB's clamp
     - tests/test_loop_figures.py (branch sum against the supply current at tt)
     - closed: the sizer counts both start-ups' pull-ups and NB's clamp leg; tests/test_loop_figures.py reads the bench 0.4 % under the sizer at tt (clean-clone .ci/run of 4e37ab0)

6. The trim (step 5)
--------------------

benches/trim.ctl, ``make target`` with design/trim_target.spice and the tc bench were built, and
the line and psrr benches now trim first. The report "The trim on the schematic" gives the
design and every figure. Run: ``.ci/run`` on a clean clone of commit 87e9df6, 2026-12-25. The
work found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 8 24 12 22 24 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - T-1
     - the faulted tc bench accepted an operating point with VREF at 4.34 V (ratio_plus_10pct, fs_cold_5v0, code 6, -30 C) while va - vb read 8 uV; the row read 14212 ppm/C, and signoff counted it as a catch
     - high: a fault is caught by a solver artefact
     - the starting guess also holds vtop, Q4's emitter and the tail leg's gate; the tc and sizer benches stop with an error when VREF leaves the span between Q4's emitter and vtop
     - the same deck then read 25.0 ppm/C; tests/test_trim.py runs tc.spice on a staircase block that carries both nodes
     - closed
   * - T-2
     - at sf_hot_2v4 the nearest code to vref_target is 19, one step from the box optimum, and tc_trimmed reads 28.69 ppm/C against 30
     - medium: little margin on a binding row
     - none: a step near the optimum costs about 6 to 8 ppm/C, which the trim step of 0.351 % sets
     - tc bench at the five corners
     - open
   * - T-3
     - make target reads VREF at code k as tap k's voltage; through the switches VREF is 9.3 uV lower at 125 C, from leakage, so the target's TCs read about 0.05 ppm/C low
     - low: well inside the rows
     - the chosen code is checked through the switches at 27 C (0.18 uV)
     - ``make target``; the tc bench at tt reads 19.96 ppm/C against the target's 19.90
     - open
   * - T-4
     - in the clean-clone run of commit 87e9df6, emitter_1to4's tc sweep at sf_hot_2v4 kept a point at -40 C 100 mV above its neighbours, regulating and on R2'; the row read 1046.7 ppm/C against 484 to 488 at the other corners
     - medium: a figure is garbage where no check sees it
     - the tc deck sweeps from 125 C down and solves again, from a guess 3 % higher, a point more than 20 mV from the one before; benches/tc.py refuses a sweep whose VREF still bends by more than 1 mV over three 5 C points (the block bends about 50 uV)
     - the same corner then read 482.68 ppm/C (the report's section 4); tests/test_trim.py, test_a_point_off_its_neighbours_refuses_the_sweep (0.99 mV passes, 1.01 mV fails, at either end, in the middle, both signs, both sweeps)
     - closed for the tc bench; in the sizer bench, the other sweep over temperature, such a point would show in dvdt_err_uv_per_c

7. The trim register and the sequencer (step 6)
-----------------------------------------------

rtl/trim_reg.v, rtl/pwr_seq.v, their Icarus testbenches, the d_cosim models (``make rtl``) and
the trim and powerup benches were built. The report "The trim register and the power-up
sequencer" gives the design and every figure. The work found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 8 24 12 22 24 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - D-1
     - the sequencer raised READY on the clock that latched the code: VREF, read as READY rose, was 1.169 V against 1.236 V settled at tt (5.4 %), because the tap switches were changing over
     - high: powerup_ready fails at every corner
     - READY waits SETTLE_CYCLES (8) after the latch
     - powerup bench at the five corners; pwr_seq_tb counts the settling edges and checks that the host port stays shut during them
     - closed on the schematic
   * - D-2
     - power-on reset went straight to the flops, so its release near a clock edge could leave the sequencer's flops in different states
     - medium: a start-up that fails now and then in silicon
     - a two-flop reset synchronizer, asserted at once and released on the clock
     - pwr_seq_tb, reset released 1 ns, 0.25 ns and 0.05 ns before and 0.25 ns after an edge gives PD on the third edge every time; a copy with one flop fails
     - closed
   * - D-3
     - the startup bench timed t99 against VREF at the end of its 200 us case, which had not settled: at fs_cold_5v0 it read 199 us, while a 700 us probe puts VREF within 1 % of its settled value only from 315 us after PD falls
     - medium: the startup row's figure was optimistic (the row fails either way)
     - each case runs 500 us past its start
     - startup bench at the five corners (``signoff sim signoff/bandgap.toml startup --schematic`` on commit a9eaf21): 166.8 us (sf_hot_2v4) to 362.7 us (fs_cold_5v0, case a), where the probe gave 315 us for case b and the bench 313.0 us
     - closed; the row stays missed (L-3)
   * - D-4
     - ngspice only notes a d_cosim library that it cannot open, exits 0 and runs on with the register's outputs low
     - high: a model that was never built could still give a figure
     - the trim bench prints the code on the pins at every slot and trim.py refuses a run whose pins did not carry 32 different codes; the powerup deck finds no READY; the Makefile fails when vlnggen writes no .so
     - tests/test_trim_bench.py, test_a_missing_model_gives_no_figure (both benches) and test_a_verilog_error_builds_no_model
     - closed
   * - D-5
     - VREF leaves through up to 1.88 Mohm (ss_cold_2v4), and no output load was stated
     - medium: a load slows start-up or shifts VREF
     - README section 7: at most 0.5 pF, no DC current
     - startup bench, 0.5 pF on each output; test_startup_deck_loads_vref_with_half_a_picofarad
     - closed
   * - D-6
     - with a budget of 256 clocks VREF was 1.75 % off at READY at fs_cold_5v0, because the start-up settles slowly (review table, L-3)
     - high: powerup_ready fails at one corner
     - STARTUP_CYCLES 512, 1.6 times the measured settling at 1 MHz; it shrinks when the start-up meets its row
     - powerup bench at the five corners: at most 0.0004 %
     - closed on the schematic
   * - D-7
     - the host's port is opened by the registered READY, so a host load on the clock at which EN is sampled low is still taken; EN itself enters the state machine unsynchronized
     - low: the host owns EN and its port, in the sequencer's clock domain
     - none: EN is specified as coming from the clock's domain (report, section 1)
     - reading of rtl/pwr_seq.v; pwr_seq_tb checks EN low and a re-run
     - open

8. The loop study (step 4a)
---------------------------

Three candidates of a faster loop were built as probe netlists and run under the project's
benches. The report "The loop for a 50 us start-up" gives every figure and the choice. Runs:
tests/cases/loop_study/measure.sh on commit cbafbdc, 2026-12-26. The work found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 8 24 12 22 24 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S4-1
     - with the startup bench's largest step of 0.5 us, ngspice can settle the R2' string in a state that is not physical while VDD ramps with PD high: at ss_cold_5v0 with candidate b1, vtop 6.27 V and TAP0 8.23 V on a 5 V supply, VREF 5.93 V at the end, so case b reads as not started. It struck every candidate at one corner or more; step 4's mend (L-4) does not cover it
     - high: a row fails on a simulator state, and a fault's catch could rest on one
     - the startup deck's largest step is 0.2 us
     - the study's startup runs with 0.5, 0.2 and 0.1 us (the report, sections 2 and 6)
     - closed: the startup bench steps at 0.2 us at most; every case of the five corners and the four crossings ends within 1 % of its settled VREF (clean-clone .ci/run of 4e37ab0; crossings run of 4e37ab0)
   * - S4-2
     - the op of several probe runs prints "out of range for ^" from the kit's res_xhigh_po body expression before gmin stepping recovers it, and signoff voids such a run (a1 loop at ss_cold_2v4, b2 at ss_cold_5v0, c1 at fs_cold_5v0)
     - medium: a row without a figure
     - benches/bgr_nodeset.inc names the new loop's inner nets with their levels against supply and temperature, and the mirror legs' sources
     - the study's loop runs; the figures read from those runs' loop.txt are marked (e) in the report
     - closed: no run of the clean-clone .ci/run of 4e37ab0 printed an ngspice error; every op of the target and tc sweeps now converges without gmin stepping
   * - S4-3
     - c1's bleeders on the top mirror's two sides add offset: 0.238 mV over 40 samples at tt against 0.162 mV without them (m1, another set of draws); the formula gives 0.161 and 0.160 mV, since it leaves them out
     - medium: the offset budget of 0.15 mV is missed
     - bleeders kept, because without them t99 rose to 47.5 us at ss_cold_2v4 and 53.9 us at the crossing ff_hot_2v4 (probe m1); four times their area
     - the offset probes m1 to m6 (the report, section 2)
     - open: the bleeders are two 2/20 devices in series (0.051 mV by formula); amp_vos reads 0.197 mV over 40 samples (clean-clone .ci/run of 4e37ab0); midvbe:budget:amp_vos
   * - S4-4
     - the NMOS follower of c1's tail clamp cannot reach the tail's 1.9 V from a 2.4 V supply at -40 C, so the tail reaches 95 % only after 23 to 25 us and t99 reads 41.9 and 43.6 us at ss_cold_2v4, over the 40 us target
     - medium: a design target missed at one corner
     - none yet: a clamp that pulls the tail up through a PMOS, for step 4b
     - startup bench at ss_cold_2v4 on c1
     - open: t99 43.0 us at ss_cold_2v4 (clean-clone .ci/run of 4e37ab0), inside the row's 50 us; the tail reaches 95 % after 24.5 us
   * - S4-5
     - c1's degenerated mirror lowers pgate to 0.619 V at sf_hot_2v4, which leaves the output cascode MC2 0.185 V of VDS
     - medium: the loop's gain falls at hot and 2.4 V (48.4 dB)
     - none yet: less drop in the degeneration or wider mirror devices, for step 4b
     - loop bench at sf_hot_2v4 on c1, with its op; at the crossing ff_hot_2v4 pgate reads 0.746 V and MC2 0.315 V
     - open: the probe of the design at sf_hot_2v4 reads 0.19 V of VDS on MC2 (`signoff sim` on the working tree before commit 4e37ab0); 0.326 V at the crossing ff_hot_2v4 (crossings run of 4e37ab0)
   * - S4-6
     - benches/bgr_nodeset.inc names inner nets of step 4's op-amp, and ngspice takes a .nodeset with expression values on a net that does not exist as a syntax error, so the benches cannot run another op-amp as they stand
     - low: step 4b changes the nets
     - the starting guess rewritten for the chosen loop; the stand-in blocks of the bench tests carry the same nets
     - every study run
     - closed: benches/bgr_nodeset.inc and benches/loop.spice name the chosen loop's nets; every bench ran in the clean-clone .ci/run of 4e37ab0


9. The chosen loop in the design (step 4b)
------------------------------------------

The loop that the study chose (c1) was put into the sizer and the templates, and run under the
project's benches: ``.ci/run`` on a clean clone of commit 4e37ab0, 2026-12-26, and runs of
``signoff sim`` on the working tree before that commit, which the report "The regulating loop on
the schematic", section 7, names. The work found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 8 24 12 22 24 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - B-1
     - the study took res_xhigh_po's body mismatch as 3.47 % um; the card's sw_mm_sky130_fd_pr__res_xhigh_po is 4.64 % um, which 200 ngspice draws of one 1.41/20 unit confirm (0.858 % against 0.874 %), so c1's leg reads about 0.17 % against the budget's 0.12 %
     - medium: the mirror's budget missed
     - the sizer reads the coefficient from the card (midvbe/card.py) and sizes the legs' strings: four strings of eight 80 um units a leg, 0.118 %
     - tests/test_sizer.py, the budgets by hand and test_mirror_matching_by_hand
     - closed on the schematic; the mismatch run of the mirror waits for step 7
   * - B-2
     - with 128 units of 20 um a leg, every op of the block needed gmin stepping, which passed a singular matrix, and the trim target's run stopped on it
     - high: a bench voids its run
     - units of 80 um, 32 a leg; the starting guess names the legs' sources and the clamps' nets with their levels against supply and temperature
     - make target and every op of the tc bench without gmin stepping (clean-clone .ci/run of 4e37ab0)
     - closed
   * - B-3
     - legs on PB narrower than the unit carry more than their share: MR (0.8/20) 33 % over, MRT (0.6/20) 37 %, so the sizer's supply current read 7 % under the bench
     - low: a prediction off by more than its test allows
     - the sizer runs every leg at its own width and drain voltage, and NB's clamp with its replica
     - tests/test_loop_figures.py, each branch within 5 % and the total within 3 % at tt
     - closed
   * - B-4
     - the spare legs MS0 and MS1, drains on VDD, sit in triode with their whole gate on pgate: 8.5 pF of pgate's 12.2 pF, where the four working legs add 3.4 pF, their sources following pgate
     - low: the hand calculation of the crossing read 1.7 times too high before it counted them
     - the sizer measures both kinds of leg's gate by AC; the spares stay on pgate as the study ran them
     - tests/test_loop_figures.py, test_loop_against_the_sizers_poles
     - closed; taking the spares off pgate would double the crossing and is left for a later study
   * - B-5
     - NB's clamp stays a little on: at 2.4 V and -40 C its replica leg MR had 0.13 V of VSD, so the clamp's current into NB followed VDD and PSRR read 37.70 dB at ss_cold_2v4 (limit 45)
     - high: a binding row fails
     - MNX and MNXR 16/0.5 in place of 4/2, which lowers their gate dr and leaves MR in saturation; a replica four times wider cut the leak but slowed the start-up to 132.6 us
     - psrr bench: 49.36 dB at ss_cold_2v4, 45.87 dB at the crossing ss_cold_2v4_rlow
     - closed on the schematic; less than 1 dB to spare at the crossing
   * - B-6
     - a case that does not start prints no t99, and signoff counts a run without a figure as an error, so fault no_startup, whose restart dies at four corners of five, was not counted as caught
     - high: a fault passes
     - startup.py reads such a case as its span (500 us), past the row's limit (DR-2)
     - tests/test_step4_benches.py, each case dead in turn; fault no_startup in the clean-clone .ci/run of 4e37ab0: t99 500 us at tt, 52.5 to 500 us over the five corners
     - closed
   * - B-7
     - the powerup bench at ff_hot_5v0 did not end in 30 minutes: with the trapezoidal rule the clock's breakpoints held the step near its least through the VDD ramp
     - high: a bench voids its run
     - Gear integration in benches/powerup.spice
     - powerup_ready at the five corners, 0.0012 % at most (clean-clone .ci/run of 4e37ab0)
     - closed
   * - B-8
     - faults ratio_plus_10pct and ratio_plus_10pct_untrimmed patch midvbe/render.py, whose lines moved with the new templates, so their patches no longer applied and signoff counted both as errors
     - high: a fault is not run
     - both patches made again against render.py; a test applies every patch in tests/faults to a copy of the project
     - tests/test_netlists.py, test_every_fault_patch_applies
     - closed

10. The drawn schematics (repair of step 3)
-------------------------------------------

Every cell was drawn as a wired xschem template, and the tap selection and the block, which
midvbe/cells.py had typed out as grids of labelled devices, became templates too. Runs:
``pytest tests/test_netlists.py`` and ``make pictures`` on the working tree; ``.ci/run`` on a
clean clone of commit 2b0727b (stopped in the faults stage once the spec stage had failed);
``signoff sim signoff/bandgap.toml startup --schematic`` on the trees of 275740d, 2b0727b and
the commit after it; ``signoff sim signoff/bandgap.toml iq --schematic --samples 40`` on the
last; ``.ci/run`` on clean clones of bd97bf1, exit 0 after 1839 s on 6 cores and after 2884 s
on 2 cores, SIGNOFF OPEN with every failing item on signoff/pending and every row within 0.13 %
of the clean-clone run of 275740d but powerup_ready (9.06e-6 % against 8.90e-6 % at tt). The
work found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 8 24 12 22 24 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - X-1
     - no schematic in xschem/ held a wire: midvbe_bgr was a row of blocks with a label on every pin, midvbe_trimsel a grid of 134 transistors, midvbe_pnp8 and midvbe_rarray rows of labelled symbols, so no cell could be read or changed in xschem
     - medium: the design cannot be reviewed from its drawings
     - wired templates for midvbe_pnp8, midvbe_rarray, midvbe_trimsel (a column of transmission gates a level, each level's gates one vectored instance) and midvbe_bgr (the mirror over the resistor array over the emitters, the op-amp on the left, the tap selection on the right); symbols with their pins on four sides
     - tests/test_netlists.py, test_drawn_cells_give_the_typed_out_circuits: every cell of the block, device by device and net by net, against the netlists that the typed-out schematics of 275740d gave, at the project's sizing and at ``size --i-ua 1``; test_every_schematic_is_wired; the pictures of ``make pictures``
     - closed
   * - X-2
     - the tapped section's two labels in midvbe_rarray listed 32 tap names each and ran over each other
     - low: a drawing that cannot be read
     - the taps as one bus, ``R2XP,TAP[31..1]`` and ``TAP[31..0]``
     - the picture of midvbe_rarray
     - closed
   * - X-3
     - a bus port (``TAP[0..31]``) in a schematic whose symbol lists 32 pins makes xschem exit with code 10 ("schematic pin not in symbol"), though it still writes a netlist that reads the same
     - high: make netlist stops
     - the symbols carry the taps and the trim code as bus pins, which expand to the same ports in the same order
     - make netlist, and the .subckt lines in test_drawn_cells_give_the_typed_out_circuits
     - closed
   * - X-4
     - fault emitter_1to4's patch no longer matched midvbe/render.py: ``patch`` applied it with fuzz 2 at an offset of 16 lines, so a moved hunk could have planted its bug elsewhere
     - medium: a fault may test something else
     - the three patches of render.py made again against it; the test applies every patch without fuzz
     - tests/test_netlists.py, test_every_fault_patch_applies
     - closed
   * - X-5
     - the kit draws each mismatch sample in the order of the netlist's elements; with the block's instances in the drawing's order (commit 2b0727b) amp_vos read 0.2468 mV over 40 samples where it had read 0.1966 mV, the same circuit with other samples
     - medium: a mismatch row moves with the drawing, and samples cannot be compared from run to run
     - the templates keep the elements of every cell in the order of the typed-out netlists, with the tap selection, whose gates are now vectored level by level, last in the block
     - test_drawn_cells_give_the_typed_out_circuits checks the order of every cell but the tap selection; the iq bench over 40 samples reads 0.1965937 mV again
     - closed
   * - X-6
     - with the trapezoidal rule and a 0.2 us step, case b of the startup bench at fs_cold_5v0 left vtop at -3.1 V and VREF at 4.33 V (from 1.9 us, in power-down) for one order of the elements, and read the case as dead (500 us); the kit's res_xhigh_po body turns negative past some 63 V a unit, so such a state holds (S4-1)
     - high: a binding row fails on a solver artefact
     - Gear integration in benches/startup.spice, as in powerup
     - startup at the five corners for the three orders: no dead case, t99 equal within 0.003 us between them (42.99 us at ss_cold_2v4, 26.31 us for case b at fs_cold_5v0)
     - closed on the schematic
   * - X-7
     - case c's operating point at fs_cold_5v0 fails direct Newton iteration from the starting guess in every order tried; with the order of 2b0727b its dynamic gmin stepping printed "out of range for ^" from R1's body, which voids the run (S4-2), and with the order kept by X-5 it does not
     - high: a bench can void its run when the netlist changes, as extraction will change it
     - none yet: the guess holds every named node within 0.15 V of the solution, and a fixed gmin ladder lands on a state with VREF at 1.98 V
     - the startup bench's log at fs_cold_5v0 in every whole run
     - open

11. The Monte Carlo and the trim range (step 7)
-----------------------------------------------

The mctc and mc benches, the trim range from the measured spread and R1 from twelve units were
built. Runs: ``make spread`` on a clean tree of commit 72c859a (the design sized on the planning
spread); ``make size``, ``make target`` and ``signoff run signoff/bandgap.toml --only
drc,lvs,pex`` on 82be203; ``signoff sim signoff/bandgap.toml tc --schematic --samples 0`` and
``signoff sim signoff/bandgap.toml mctc mc --schematic --samples 40`` on the tree of 82be203;
the tc bench at the five corners with fault ratio_plus_10pct applied to a copy of 82be203;
``.ci/run`` on a clean clone of 6de4cfd on 2 cores; ``make mc`` on a clean clone, its mctc runs
at a0c2aab, its mc runs with the sweep at 4f54765 and without it at d259903, and the report at
b756409, whose benches and design are those of a0c2aab. The work
found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 8 24 12 22 24 18

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - M-1
     - a ``.dc temp`` sweep, each point from its neighbour, reads the same VREF as an op a temperature to a microvolt and takes an eighth of the time without the sign-off's .spiceinit; under its ``ngbehavior=hsa`` the same sweep falls back to gmin stepping at most points, takes longer than the ops, and stopped on "out of range for ^" in the body of one of R1's units in the half below 25 C
     - medium: the tc deck's cost cannot be cut this way
     - the op a temperature stays, in benches/sweep.ctl, which tc and mctc share; mctc sweeps the trimmed code only
     - the tc bench at tt gives 20.01841 and 33.93761 ppm/C before and after the move into sweep.ctl (commit 6fd74d8's design)
     - closed; the cost of a ``reset`` (about 0.42 s of each op's 0.62 s at tt) is left to the CI repair
   * - M-2
     - ``signoff sim ... tc mc --samples 200`` also runs the tc bench over 200 samples, though no row of tc has samples, at some 45 s a sample
     - low: a study runs for half an hour more than it needs
     - ``make spread`` runs tc at the corners and mc over its samples as two commands
     - make spread
     - closed
   * - M-3
     - one of the 40 samples of tc_trimmed_mc reads 31.80 ppm/C on the schematic at the 0.139 % step (sample 21), and 14 of the 500 of ``make mc`` read over 30 ppm/C (37.09 ppm/C at worst), the op-amp's offset being the largest term that the trim at 27 C leaves (DR-23)
     - high: a binding row fails
     - the offset study (step 7a) and its build (step 7b)
     - mctc over 40 samples in CI
     - open, listed in signoff/pending
   * - M-4
     - each parallel string of a group in midvbe_rarray lies off the row's centre (R1's two strings by about 5 columns, the shunt's and the fine section's strings by up to 10); only a pair of mirror-image strings cancels a linear gradient
     - low: a gradient shifts the strings' currents apart, not the group's value to first order
     - none: the group's value, which sets the ratios, keeps its centroid at the row's centre
     - rratio rows after extraction
     - open, named
   * - M-5
     - layout/lib/rarray_route.tcl lets a group named twice in the chains overwrite the first one's heads, and its head count cannot see it
     - low: a scripting slip in rarray.tcl would draw a wrong array, which LVS then fails
     - none yet
     - LVS of midvbe_rarray
     - open
   * - M-6
     - ``signoff sim ... mc mctc --at mc_sweep=1`` stops with "the deck of bench mctc never uses {mc_sweep}"
     - low: make mc stops
     - make mc runs mctc and mc as two commands, only mc with mc_sweep
     - make mc
     - closed
   * - M-7
     - sample 254 of the first ``make mc`` landed at -40 C, code 26, on VREF of 4.15 V with vtop at -2.68 V from the guess, and on VREF of 4.24 V from the guess 3 % higher, both without gmin stepping (an op of each from that sample's deck); the run was voided ("off the string of R2'") and the 500-sample row read "not measured"
     - high: a Monte Carlo row cannot be measured
     - benches/sweep.ctl solves a point that is still off the string, or more than 20 mV from its neighbour, once more from a guess 3 % lower; points that land well are solved as before
     - sample 254 reads 26.55 ppm/C with it; tests/test_mc.py runs the sweep on a stand-in that sits 3 V high at -40 C from the guesses 1 and 1.03 and on its curve from 0.97, and one that sits high from every guess, which stays an error; the whole ``make mc`` of section 11
     - closed for the sweep; the ops of the trim, line and mc benches and the gmin stepping that DR-30 counts are not studied here
