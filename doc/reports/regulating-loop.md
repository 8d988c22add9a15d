# The regulating loop on the schematic

Sections 1 to 6 are the record of step 4's two-stage loop, which step 4b replaced; section 7
gives the folded-cascode loop now in the design.

## 1. Design

The loop holds va and vb, the emitters of Q1 and of Q2's resistor, at the same voltage by moving
pgate, the gate net of the PMOS mirror. The op-amp has two stages. Its PMOS input pair sits in an
n-well tied to the tail, and its first stage ends on v1, the drain of the NMOS load's output side.
The second stage (MN5) sinks current from M0, a diode-connected leg of the mirror whose source is
VDD, so pgate follows VDD without loop gain and the dominant pole sits at v1. The tail current
comes from a leg of the same mirror (MT), whose gate TAILG is joined to pgate through a resistor
and a capacitor to VDD.

The devices of the three cells are listed below (design/sizing.toml and midvbe/cells.py; every
stack is repeated instances of one device, L in um).

| cell | device | what | size |
|---|---|---|---|
| midvbe_amp | MP1, MP2 | input pair | 9 x 100/20 a side, 18,000 um2 a side |
| | MN3, MN4 | first-stage load | 8 x 48/20 in series |
| | MN5 | second stage, at the load's current density | 8 x 224.32/20 in series |
| | MN6 | copy of the first stage's current for the start-up | one 48/20 |
| | RZ, CC | compensation from v1 to VSS | 12 res_xhigh_po 1.41/9.1 in series, 6 MIM 30 x 30 |
| midvbe_mirror | M1..M4 | branch legs at I = 1.348 uA | 5 x 50/20 in series each |
| | M0 | second stage's load, at 1.3 I | 5 x 65/20 in series |
| | MT | op-amp tail, 0.75 uA | 5 x 27.82/20 in series |
| | MS0, MS1 | spare legs | one 10/20 each |
| | RF, CF | TAILG filter, about 35 us | 60 res_xhigh_po 1.41/20 in series, 11 MIM 30 x 30 to VDD |
| | MPD, MPDT | PGATE and TAILG to VDD in power-down | 4/0.5 each |
| midvbe_start | MPU | pull-up of KICK, off in power-down | 8 x 0.5/20 in series |
| | MDET | pulls KICK down through SENSE once VR_PTAT is high | 4/2 |
| | MKICK, MKICKT | pull PGATE and TAILG down while KICK is high | 0.5/20, 0.5/2 |
| | MPDVA ... MPDVREF | va, vb, VR_PTAT, vtop and VREF to VSS in power-down | 0.42/0.5 each |

The start-up lets go only when VR_PTAT is high and the op-amp's first stage carries current,
because MDET pulls KICK down through MN6. KICK also pulls TAILG down, which switches a start-up
current into the tail. In power-down the mirror and the tail leg are off, the pull-up is off, and
every node of the core that holds charge is pulled to VSS.

## 2. Area and offset

The sizer's gate area of the block is 118,532 um2, against the 50,000 um2 of the area row
(stretch). The op-amp takes 88,211 um2 of it: the pair 36,000, the load 15,360, MN5 35,891 and
MN6 960. The mirror's legs take 29,682 um2. MN5 copies the load's stack at 4.67 times its width,
so that its current at v1 = x1 is M0's at every corner, and its gate is most of v1's
capacitance. The MIM capacitors (16,200 um2 in all) can sit over the devices.

The systematic offset is the operating point's va - vb. It reads at most 0.0112 mV in magnitude,
at ff_hot_5v0, over the line bench's five supplies at every corner. Its sigma over 40 mismatch
samples at tt is 0.158 mV (row amp_vos, stretch; both in the run of section 3), against the sizer's 0.143 mV from the pair's
and load's area and the budget's 0.15 mV. Forty samples carry about 11 % of uncertainty on a
sigma, so the run does not separate the two. The miss is listed in signoff/pending.

## 3. Figures at the locked corners

Run: `signoff run signoff/bandgap.toml` on the tree of commit d749cbd, 2026-12-25, with every row
held on midvbe_bgr's schematic at code 16 (values from spec/values.csv and each bench's
post.log). The verdict was SIGNOFF OPEN.

| row | limit | tt | ss_cold_2v4 | ff_hot_5v0 | sf_hot_2v4 | fs_cold_5v0 |
|---|---|---|---|---|---|---|
| line_reg (mV/V) | <= 2 | 0.0043 | 0.0653 | 0.0594 | 0.0452 | 0.0670 |
| iq_3v3 (uA, at 3.3 V) | <= 30 | 8.095 | 5.588 | 12.502 | 12.476 | 5.638 |
| psrr_1k (dB) | >= 45 | 56.38 | 53.37 | 52.96 | 55.10 | 53.17 |
| startup (us) | <= 50 | 179.3 | 154.3 | 188.8 | 168.1 | 199.1 |
| pd_current (nA) | <= 1000 | 0.48 | 0.33 | 9.37 | 8.64 | 0.74 |
| noise (uV rms, 0.1 to 10 Hz) | stretch | 76.4 | 82.9 | 68.0 | 94.8 | 71.7 |
| loop_pm (deg, own row) | >= 55 | 60.34 | 62.11 | 58.58 | 58.19 | 62.14 |
| loop gain at 1 Hz (dB) | | 40.7 | 41.7 | 37.3 | 39.2 | 41.5 |
| unity-gain frequency (kHz) | | 5.04 | 4.64 | 5.42 | 5.44 | 4.64 |
| va_vb (mV, own row) | +-1 | -0.0073 | -0.0064 | -0.0112 | -0.0076 | -0.0077 |
| tail_vsd (V, own row) | >= 0.35 | 0.837 | 0.548 | 1.246 | 1.126 | 0.668 |
| tail at 95 % (us) | | 4.1 | 9.1 | 2.4 | 15.8 | 1.7 |

In the same run the sizer rows read +0.24 C, -0.11 mV, +0.30 C, -0.16 mV and 11.7 uV/C, and fault
ratio_plus_10pct_untrimmed was caught by sizer_vref_bgr at +53.5 mV. The sizer predicts 12.33 uA
at ff_hot_5v0, 1.4 % under the bench's 12.50 uA. It leaves out the start-up pull-up, which draws
0.22 uA at tt (tests/test_loop_figures.py).

Second calculations, in tests/test_loop_figures.py at tt: the supply current, 8.0947 uA, against
the sum of the branch currents, 8.0944 uA; PSRR from the `.ac`, 56.381 dB, against a `.tran` with
a 10 mV ripple at 1 kHz, 56.379 dB (at code 16; since the trim, 56.462 and 56.460 dB at code 18). The phase margin is read against two hand-placed poles in
tests/test_step4_benches.py (an ideal two-stage loop under the same probe).

## 4. Start-up

The start-up row is missed at every corner: t99 is 154 to 199 us against 50 us in the run of
section 3, whose cases lasted 200 us and were timed against a VREF that had not settled. With
cases of 500 us (`signoff sim signoff/bandgap.toml startup --schematic` on commit a9eaf21) t99
reads 226.6 us at tt, 243.6 at ss_cold_2v4, 238.3 at ff_hot_5v0, 166.8 at sf_hot_2v4 and 362.7
at fs_cold_5v0 (case a). The loop crosses
0 dB near 5 kHz, so its time constant is about 32 us, and after the start-up lets go TAILG
recovers through its 35 us filter from near VSS while the tail current, and with it the first
stage's balance, drifts. The op-amp's tail itself reaches 95 % of its final value within 1.7 to
15.8 us, so the input pair's charge (design review, DR-13) is not what limits it.

The filter is what buys the phase margin. Without it the tail leg carries the loop's signal as a
common-mode current that the load mirror cancels only below its pole, and at the crossing that
current is about as large as the differential one and of the opposite sign (by hand, their ratio
is about 1/((gm/I) of the pair x eta V_T ln 8), near 0.95). The variants below were run on edited
copies of the schematic with probe decks (plain ngspice, the loop broken as in the loop bench,
and case a from 0 V), 2026-12-25. The first three ran on an earlier state of this step's
schematic, with M0 and MT as single devices; none is committed.

| variant | phase margin (deg) | t99 of case a (us) |
|---|---|---|
| no filter on TAILG | 36 to 42 | no settling in 300 us (the loop rings) |
| no filter, tail leg degenerated by 14 to 28 res_xhigh_po units | 1 to 26 | no settling in 300 us |
| no filter, tail current 3.0 uA | -20 to 33 | no settling in 300 us |
| filter, KICK on PGATE removed, TAILG pulled by 0.42/20 | 58 to 62 | 220 to over 300 |
| filter, v1 joined to x1 while KICK is high | 58 to 62 | 170 to 270 |
| filter, TAILG joined to PGATE while KICK is high, start-up current into the tail | 58 to 62 | 160 to over 300 |
| filter, TAILG joined to PGATE by a transmission gate while KICK is high, no start-up current | 58 to 62 | no settling in 300 us at four corners |
| filter, weaker KICK and a 1:1 copy of the load in MN6 | 53 to 59 | 110 to over 300 |
| committed: filter, MKICK 0.5/20, MKICKT 0.5/2 | 58 to 62 | 154 to 199 (bench, all cases) |

A start-up within 50 us needs a loop that crosses near 15 kHz with the same margin. The loop
probe was split at 10 kHz, with the current injected at the op-amp's output, on the schematic of
commit 380724d at tt: the core lags 4.5 degrees, the first stage 15.5 degrees beyond its
integrator, and the second stage with pgate's node the remaining 25.7 degrees, which a single
pole would give at 21 kHz. Holding TAILG at its operating-point voltage moved the loop's phase at
10 kHz by 1 degree, so with the filter in place the tail's common-mode path no longer sets the
margin. Pgate's pole is gm0 over (by hand) some 40 pF of matched mirror gates, and gm0 grows with M0's
current, but MN5 copies the load at that current, and its gate is most of v1's capacitance: more
current in M0 lowers the crossing as much as it raises the pole. A faster loop needs a smaller
mirror for the same matching (source degeneration, for which the tail's headroom at ss_cold_2v4
leaves little room) or a smaller load. It is left open in signoff/pending with its figure.

A second set of ten probes (plain ngspice on edited copies of midvbe_bgr's netlist at tt, the loop
broken as in the loop bench and case a run from the startup bench's own deck, on the netlists of
commit 5da3673, which later commits leave unchanged, 2026-12-25; times read on a 10 us grid) looked for where the time goes. On the committed design, case a rings until
about 110 us and then creeps for another 100 us while TAILG recovers through its filter from the
0.2 V that the start-up pulled it to: with TAILG 0.05 to 0.2 V low, the larger tail current holds
va - vb at 3 to 5 mV, which the core turns into 40 to 50 mV of VREF.

| variant | offset (mV, tt) | UGF (kHz) | phase margin (deg) | VREF within 1 % of its op, case a |
|---|---|---|---|---|
| committed design | -0.002 | 5.05 | 60.3 | about 225 us after the ramp |
| load one 54/18 device a side, MN5 252/18, MN6 a copy of the load | -0.003 | 33.3 | 23.1 | about 185 us |
| the same with 24 CC units | -0.003 | 20.7 | 69.4 | about 75 us |
| the same without TAILG's filter | -0.003 | 20.9 | 62.3 | never: the start-up's pull on TAILG now drags PGATE, VREF 0.88 V at 400 us |
| the same with the filter and without the pull on TAILG | -0.003 | 20.7 | 69.4 | never: the tail stays off for 100 us and KICK stays half on, VREF 1.07 V at 400 us |
| committed load, MN5 one 28/20 device (not a copy of the load), 12 CC units | -0.096 | 16.5 | 52.3 | about 205 us |
| committed load, MN5 two 56/20 in series, 12 CC units | -0.044 | 14.2 | 52.2 | about 205 us |
| the same, TAILG joined to PGATE while KICK is high, no pull on TAILG | -0.044 | 14.2 | 52.2 | about 145 us: KICK holds for 45 us and VREF overshoots to 2.38 V |
| the same, with start-up current pushed into the tail by an NMOS follower (2/0.5 or 10/0.5) on KICK | -0.044 | 14.2 | 52.2 | about 290 or 240 us: KICK lets go by 20 us, but the tail's current, set through TAILG's filter while PGATE sits high, stays low, so v1 slews at some 5 mV/us with va - vb held at 40 mV |
| the same, the tail biased from its own diode and 87 res_xhigh_po units (no filter, no TAILG from PGATE), 18 CC units | -0.030 | 13.6 | 56.7 | about 175 us: KICK lets go at 15 us with TAILG already at 1.87 V, but v1 starts near 0.1 V and slews at some 6.5 mV/us with va - vb held at 40 mV |

Five more probes on the last variant gave 115 to 175 us. Joining v1 to x1 while KICK is high
(115 us) did not hold v1 up, because the overshoot of VREF after the kick drives v1 down to
0.1 V anyway. With MDET's source on VSS, so that KICK follows VR_PTAT alone, and MKICK as a
stack of 4, 10 or 20 devices, KICK fires again each time VREF dips, and VREF swings between 0.7
and 2.5 V for some 100 us.

The loop's crossing is tied to the load. MN5 copies the load at 4.67 times its width, so the loop
crosses near (gm1 / gm0) times the load's own unity-gain frequency times the core's gain from
pgate (0.26), and the load mirror's pole sits near 9 kHz. A single-device load is four times
faster, but at gm/I 18.0 /V against the stack's 9.9 /V (ngspice, 0.375 uA, tt) and an eighth of
the area its offset share rises from 0.067 mV to about 0.34 mV by the sizer's own formula,
against the op-amp's 0.15 mV budget. A small MN5 that does not copy the load frees the crossing
but leaves a systematic offset of 0.04 to 0.1 mV at tt, because the first stage's gain is only
46 dB. In every faster variant the start-up then sets the time: the pull that switches start-up
current into the tail also disturbs the tail's current for as long as TAILG's filter takes to
recover, and the tail's current moves the op-amp's offset. A start-up within 50 us needs these
parts changed together: the op-amp's tail biased from something that does not wait for the loop
it closes, a first stage with more gain (a cascoded load, which the pair's
0.3 V at ss_cold_2v4 leaves little room for) so that MN5 can be small, a start-up current into
the tail that does not pass through TAILG, a kick that ends on the core's current rather
than on the first stage's, and v1 held near its operating level while the kick lasts, so that the
first stage does not have to slew it up afterwards. It was not built.

## 5. Crossings

Run: `signoff sim signoff/crossings.toml iq loop startup --schematic` on the tree of commit
d749cbd, 2026-12-25. The corners are those the specification's ranges allow beyond the locked
ones: slow and cold at 5.0 V, fast and hot at 2.4 V, and the passives against the transistors.

| corner | process | VDD (V) | T (C) | res and cap | iq (uA) | va - vb (mV) | tail VSD (V) | phase margin (deg) | t99 (us) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_5v0 | ss | 5.0 | -40 | high | 6.01 | -0.0064 | 3.148 | 61.99 | 197.7 |
| ff_hot_2v4 | ff | 2.4 | 125 | low | 12.40 | 0.0003 | 1.246 | 58.62 | 166.9 |
| ff_hot_5v0_rhigh | ff | 5.0 | 125 | high | 9.59 | -0.0115 | 3.866 | 62.04 | 187.1 |
| ss_cold_2v4_rlow | ss | 2.4 | -40 | low | 7.30 | 0.0015 | 0.536 | 58.80 | 163.5 |

The iq column is the bench's operating point at the corner's own supply. After the trim (step 5)
the tc, line and psrr benches were run at the same corners (`signoff sim signoff/crossings.toml
tc line psrr --schematic` on the tree of commit 548f2f4, 2026-12-25); every one trims to code 18.

| corner | tc_trimmed (ppm/C) | tc_untrimmed (ppm/C) | line_reg (mV/V) | psrr_1k (dB) |
|---|---|---|---|---|
| ss_cold_5v0 | 22.00 | 36.52 | 0.066 | 53.49 |
| ff_hot_2v4 | 20.66 | 33.43 | 0.061 | 56.05 |
| ff_hot_5v0_rhigh | 22.60 | 36.89 | 0.078 | 50.32 |
| ss_cold_2v4_rlow | 19.74 | 33.22 | 0.043 | 55.80 |

The block regulates, holds its phase margin and meets tc_trimmed, line_reg and psrr_1k at every
crossing, and its start-up misses the row there as it does at the locked corners; nothing new
fails. These corners are not rows of signoff/bandgap.toml, because they add no case that the
locked corners do not already show. The pd and noise benches were not run at the crossings.

## 6. Found on the way

- The probe of step 3 that found the loop out of regulation at 2.4 V and cold (review table,
  S-7) had read non-physical operating points. There M0 sourced 1.46 uA into pgate while nothing
  sank it, so the solution broke Kirchhoff's current law. A guess of the op-amp's inner nodes
  (benches/bgr_nodeset.inc, which follows va with temperature) gives the regulating point at
  every corner, and every bench starts its op from it.
- With a transient started by `uic`, or with vtop left floating in power-down, ngspice accepted a
  node inside R2' at about -1e7 V and VREF at 5.95 V on a 5 V supply (fs_cold_5v0, case b). The
  kit's res_xhigh_po body has a voltage coefficient that turns its resistance negative past some
  78 V a unit. The bench now starts cases a and b from an op with every source at 0 V, and
  power-down pulls vtop to VSS.
- With the first load (8 x 24/20) the pair's VSD at ff_hot_5v0 was 0.11 V, the loop gain 24 dB and
  the offset -0.83 mV. The sizer now keeps 0.3 V for the pair at tt over -40 to 125 C, and chose
  8 x 48/20.

## 7. The folded-cascode loop (step 4b)

The loop study (the report "The loop for a 50 us start-up") chose one folded-cascode stage that
drives pgate, biased by a PTAT cell of its own, with the mirror legs degenerated by
res_xhigh_po. Step 4b put it into the sizer (midvbe/sizer/loop.py and mirror.py) and the wired
templates of midvbe_amp, midvbe_mirror and midvbe_start. pgate is the dominant pole, and there
is no second stage and no compensation capacitor. The devices are those of the study's c1, with
the changes below, each found on the design and run under the project's benches.

| change from c1 | why |
|---|---|
| each mirror leg over four parallel strings of eight res_xhigh_po units of 80 um (c1: two strings of sixteen of 20 um) | the leg's matching budget of 0.12 %: 0.118 % by the sizer's formula, which takes the card's body mismatch of 4.64 % um (the study had used 3.47 % um) |
| units of 80 um, not 20 um | with 128 units of 20 um a leg, every op of the block needed gmin stepping past a singular matrix |
| bleeders of two 2/20 devices in series (c1: one 1/20) | a quarter of their offset term's variance; without bleeders, t99 rose to 47.5 us at ss_cold_2v4 and 53.9 us at the crossing ff_hot_2v4 (probe m1) |
| NB's clamp switch MNX and its replica MNXR 16/0.5 (c1: 4/2) | at 2.4 V and -40 C, MR had 0.13 V of VSD, so the clamp's standing current into NB followed VDD: PSRR 37.7 dB at ss_cold_2v4 |
| pair kept at 9 fingers a side | a probe with 12 took the tail to 95 % in 31 us at ss_cold_2v4, and t99 to 57 us |

The sizer predicts the figures below at tt from ngspice runs of the parts at their currents
(design/sizing.toml, tables loop and budget, `make size` of commit 4e37ab0): the legs' and the
op-amp stage's AC response, the PNP groups' and the input's capacitance, the bias cell's legs at
each corner, and the mismatch terms.

| figure | sizer | bench |
|---|---|---|
| unity-gain frequency, phase margin at tt | 25.52 kHz, 66.99 degrees | 27.03 kHz, 65.30 degrees |
| pgate's capacitance, input capacitance a side | 12.22 pF, 22.29 pF | |
| pgate's slew on the sinks' 1.84 uA | 0.151 V/us | |
| sigma of the offset: pair, sinks, top mirror, bleeders | 0.1265, 0.0909, 0.0696, 0.0506 mV; 0.178 mV in all | 0.197 mV over 40 samples at tt |
| mirror leg against M2, sigma | 0.118 % (device 0.091, resistor 0.075) | |
| gate area of mirror, op-amp and start-up; resistor body; capacitor | 70,160 um2; 21,850 um2; none | |

The supply current at 3.3 V is given below, the sizer's sum of the branches beside the bench's.
The sizer leaves out the tail clamp's follower, which stays a little on.

| corner | tt | ss_cold_2v4 | ff_hot_5v0 | sf_hot_2v4 | fs_cold_5v0 |
|---|---|---|---|---|---|
| sizer (uA) | 11.53 | 8.26 | 17.22 | 17.12 | 8.35 |
| iq bench (uA) | 11.48 | 8.30 | 17.01 | 16.92 | 8.39 |

Every figure of the locked corners below comes from one run, `.ci/run` on a clean clone of commit
4e37ab0, 2026-12-26 (8 cores), whose `signoff run signoff/bandgap.toml` held every row on
midvbe_bgr's schematic. The two start-up rows are the exception. They come from the startup bench
with 0.5 pF on VREF and on VR_PTAT, the outputs' stated load (`signoff sim signoff/bandgap.toml
startup --schematic --samples 0` on commit 74519d1, 2026-12-27). t99 is given for cases a, b
and c.

| row | limit | tt | ss_cold_2v4 | ff_hot_5v0 | sf_hot_2v4 | fs_cold_5v0 |
|---|---|---|---|---|---|---|
| startup, t99 a, b, c (us) | 50 | 27.8, 29.0, 27.5 | 45.4, 47.1, 31.8 | 27.6, 29.0, 25.4 | 35.1, 37.2, 30.8 | 27.3, 29.3, 28.7 |
| tail at 95 %, largest case (us) | | 9.7 | 24.2 | 2.9 | 12.3 | 7.5 |
| loop_pm (deg), UGF (kHz) | 55 | 65.30, 27.03 | 70.10, 21.31 | 63.34, 32.16 | 64.74, 28.94 | 66.89, 25.83 |
| loop gain at 1 Hz (dB) | | 55.75 | 52.58 | 50.81 | 48.56 | 44.35 |
| iq_3v3 (uA) | 30, goal 20 | 11.48 | 8.30 | 17.01 | 16.92 | 8.39 |
| psrr_1k (dB) | 45 | 57.10 | 49.36 | 58.50 | 53.02 | 54.46 |
| line_reg (mV/V) | 2 | 0.248 | 0.311 | 0.248 | 0.265 | 0.356 |
| tc_trimmed (ppm/C), code | 30 | 20.02, 18 | 21.31, 18 | 20.51, 18 | 28.24, 19 | 22.22, 18 |
| pd_current (nA) | 1000 | 0.57 | 0.38 | 10.05 | 9.47 | 0.87 |
| noise, 0.1 to 10 Hz (uV) | | 76.5 | 83.0 | 68.0 | 94.5 | 71.6 |
| va_vb, worst over 2.4 to 5.0 V (mV) | 1 | -0.043 | -0.062 | -0.026 | -0.022 | -0.068 |
| tail_vsd, least (V) | 0.35 | 0.792 | 0.516 | 1.183 | 1.063 | 0.636 |
| powerup_ready (%) | 1 | 0.000009 | 0.0012 | 0.000018 | 0.000015 | 0.000027 |
| trim_monotonic (LSB) | 0.5 | 0.9998 | 0.9994 | 0.9993 | 0.9983 | 0.9991 |

At ss_cold_2v4 the input device on the output side has 1.674 V of VSD and the cascode MC2 0.559 V
of VDS (rows pair_vsd and casc_vds, goals 0.3 and 0.2 V). The sizer rows read -0.95 C and
-0.08 mV for VREF, -0.85 C and -0.12 mV for VR_PTAT, and 13.2 uV/C of slope difference.

The four crossings ran once, outside CI (`signoff sim signoff/crossings.toml iq loop startup psrr
--schematic --samples 0` on the tree of commit 4e37ab0, 2026-12-26), with the figures below. Their
t99 is that of the startup bench with both outputs unloaded.

| crossing | t99 a, b, c (us) | UGF (kHz), phase margin (deg) | psrr_1k (dB) | iq at the corner's VDD (uA) |
|---|---|---|---|---|
| ss_cold_5v0 | 27.2, 30.4, 28.9 | 25.33, 67.04 | 55.00 | 9.83 |
| ff_hot_2v4 | 36.6, 38.9, 29.0 | 29.63, 64.03 | 57.20 | 16.34 |
| ff_hot_5v0_rhigh | 26.7, 32.6, 28.5 | 26.48, 63.52 | 56.65 | 14.20 |
| ss_cold_2v4_rlow | 31.8, 33.7, 27.0 | 26.28, 69.44 | 45.87 | 9.91 |

The start-up meets its row at every corner, with 0.5 pF on each output, and at every crossing
unloaded. It meets its design target of 40 us at every one but ss_cold_2v4 (47.1 us), where the
tail's clamp cannot reach the tail from 2.4 V and the tail takes 24.2 us to reach 95 %. The
op-amp's offset misses its budget (0.197 mV over 40 samples against 0.15 mV): the sinks and the top
mirror carry NB's clamp current as well as their own, and the pair cannot grow without slowing the
tail. PSRR at ss_cold_2v4_rlow has less than 1 dB to spare. At sf_hot_2v4 pgate sits low enough to
leave MC2 about 0.19 V of VDS (a probe of the design, `signoff sim` on the working tree before
commit 4e37ab0). Fault no_startup (MKICK removed) is caught: with it, startup reads 52.5 to 500 us
over the five corners, case c not starting at tt (the clean-clone `.ci/run` of 4e37ab0, both
outputs unloaded).
