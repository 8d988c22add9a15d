# Review table

One row per finding of the design review of the plan (its findings DR-1 to DR-11): the test or
run that is to show it fixed, and its status. A finding is closed only when that test or run has
passed; until then it is open, with the step of the plan's order of work that will close it. The
cases of the second review of the plan are entered in the document "Design review: cases from a
second reading of the plan".

| finding | what | test or run that shows it fixed | status |
|---|---|---|---|
| DR-1 | the sizer's alpha is not what ngspice simulates | a pytest holds the fitted R(T) against a second ngspice run at -40, 27 and 125 C, and the model-card alpha against 1.56, 1.74 and 1.99; the row sizer_dvdt <= 20 uV/C at tt | open: step 2 (fit, R(T) and beta(T) sweeps) and step 3 (model, sizer) |
| DR-2 | the start-up figure passes a dead core | fault no_startup caught at one corner or more; a deck with pgate tied to VDD prints no t99; t99 >= 0 at ff_hot_5v0 | open: step 4 (core, start-up, startup bench) |
| DR-3 | start-up after power-down is never judged | the startup bench prints t99_us for both cases, each <= 50 us at every corner; no_startup fails case (b) | open: step 4 |
| DR-4 | the trim removes the ratio fault | faults ratio_plus_10pct and ratio_plus_10pct_untrimmed caught in `signoff run`; the faulted tc prints code 0 | open: step 4 (faults), step 6 (range from the spread) |
| DR-5 | the trim target spends the sizer rows' margin again | tc <= 20 ppm/C at the five corners; the chosen code equals the best of a 32-code sweep | open: step 4 (make target), step 6 (trim.ctl) |
| DR-6 | mirror mismatch missing from the budget | mctc at 40 samples in CI (row tc_trimmed_mc) and 500 in `make mc` | open: step 6 |
| DR-7 | the op-amp cannot reach the mirror's gate voltage | benches print va_vb_mv at tt, ff_hot_5v0, fs_cold_5v0; a [[goal]] holds it within 1 mV | open: step 4 |
| DR-8 | the input pair's headroom counted twice | benches print the tail's VSD; a [[goal]] holds it >= 0.35 V at ss_cold_2v4 | open: step 4 |
| DR-9 | the trim switches lose gate drive at ss_cold_2v4 | the trim bench at ss_cold_2v4 with bridges at VDD: all 31 steps >= 0.5 LSB; each switch's on-resistance printed | open: step 5 |
| DR-10 | the cell split cut across the matched arrays | signoff lvs clean for every cell; fault pnp_shorted caught | closed for the central cells: lvs of midvbe_pnp8 (35 devices, 5 ports) and midvbe_rarray (77 devices, 39 ports) clean and pnp_shorted caught by lvs, in the run of the report "The central cells after extraction"; every later cell is held to it by the same lvs check |
| DR-11 | supply current budgeted at tt, judged at ff_hot | iq at the five corners; the sizer's ff_hot prediction within 10 % of the bench | open: step 3 (sizer), step 4 (iq bench) |
