Design review: cases from a second reading of the plan
=======================================================

Five cases were found by reading the plan and the specification, after the first design review
(whose findings DR-1 to DR-11 stand in the project's review table). Each is entered here in the
project's words, with what was run for it. None of the parts the cases bear on (the start-up
branch, the trim algorithm, the trim range, power-down) is built yet, so each case's rule is
written into that part's open item in signoff/pending, where it stays until the part is built and
the case is run against it.

Case 1: a dead start-up case hidden by the other case's figure
---------------------------------------------------------------
Holds for the plan. The startup bench prints ``t99_us`` once for each case, and a case whose VREF
is not within 10 % of vref_target at 200 us prints nothing. The sign-off judges every value that
is printed, so a block that never starts on a plain power-up but starts when PD falls would print
one passing figure and meet the row. Rule for the bench: print a single ``t99_us``, the larger of
the cases, and only when every case ends within 10 % of vref_target; test it with each case dead
in turn. Nothing was simulated: the bench does not exist yet.

Case 2: a new mismatch sample at every trim step
------------------------------------------------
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

Case 3: the trim threshold lands one code low
---------------------------------------------
Holds for the plan, by reading: successive approximation that keeps a bit while VREF is below
vref_target - LSB/2 ends on the highest code below that threshold, 0.5 to 1.5 LSB under the
target, not within 0.5 LSB of it. Rule for trim.ctl: compare with vref_target + LSB/2 and keep a
bit when VREF is at or below it; test with the target exactly on a code and just either side of
a midpoint. Nothing was simulated: trim.ctl does not exist yet.

Case 4: the trim range leaves out the shift that real resistors need
---------------------------------------------------------------------
Holds for the plan, by a hand calculation. With the model card's coefficients (tc1 = -1.47e-3 -
5e-7 x 2000 = -2.47e-3 /C, tc2 = 2.7e-6 /C^2, Tnom 25 C) a resistor is 1.17 times its 25 C value
at -40 C and 0.78 times at 125 C. The PTAT current rises by the inverse, and V_BE with it: about
-3 mV at -40 C and +8 mV at 125 C against 27 C, some 70 uV/C, which asks for about 21 mV less
PTAT voltage at 27 C, near 1.8 % of VREF, beyond what the ngspice spread alone sets the range
for. Rule for the trim range (step 6): cover the measured spread around both the ngspice target
and the predicted silicon target; if ratio_plus_10pct then no longer saturates the trim, list it
as the plan's fault table allows.

Case 5: restart after a power-down is neither ensured nor tested
----------------------------------------------------------------
Holds for the plan, by reading: PD high turns the mirror and op-amp off but nothing discharges va
and vb, whose large input gates hold charge for well over a millisecond; a start-up branch that
senses va can take the core as running when PD falls and leave it off, and both start-up cases
begin from 0 V, so the row would pass. Rule for the core and its bench: PD pulls va, vb and
VR_PTAT to VSS; a third start-up case settles the core, raises PD briefly, lowers it, and times
t99 from PD's fall against the same limit. Nothing was simulated: the core does not exist yet.
