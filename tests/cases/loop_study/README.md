# Loop study: probe decks of the candidates

The candidates of the report "The loop for a 50 us start-up", as probe netlists that the
project's benches run. CI does not run them. Every command runs from the project's root after
`make netlist`, which writes the arrays and the tap selection that the probes take from
build/netlist.

| file | what |
|---|---|
| probes.py | the sizing of every candidate, and the writer of its folder: `python3 tests/cases/loop_study/probes.py [CANDIDATE...]` |
| a1/, b1/, b2/, c1/, c2/ | the candidates' midvbe_mirror, midvbe_amp, midvbe_start and midvbe_bgr, their starting guess nodeset.inc and their loop deck loop.spice, written by probes.py |
| m1/ to m6/ | c1 with one group of the op-amp's devices changed, for the offset over 40 samples |
| d5/, d6/ | step 4b's probes of the chosen loop: c1 with each mirror leg over four strings of 32 units (d5), and with the bleeders as two 2/20 devices in series (d6) |
| c2/midvbe_rarray.spice | the resistor array at c2's branch current, written by `python -m midvbe size --i-ua 2.0`, `python -m midvbe render` on that sizing and xschem's netlister |
| study.toml | the configuration that runs them, never the sign-off |
| run.sh | one candidate under the benches: `tests/cases/loop_study/run.sh c1 build/study/runs/x loop startup -- --corner tt` |
| measure.sh | every figure of one candidate: `tests/cases/loop_study/measure.sh c1 --mismatch` |
| figures.py | the figures of one candidate from measure.sh's runs: `.venv/bin/python tests/cases/loop_study/figures.py c1` |

run.sh copies benches/ into build/study/CANDIDATE/, with the candidate's nodeset.inc in place
of bgr_nodeset.inc (the committed guess names inner nets that the candidates do not have) and its
loop.spice in place of loop.spice. Set STEP=0.2u to run the startup deck with that largest
step. The offset probes run as `tests/cases/loop_study/run.sh m1 build/study/runs/m1 iq --
--samples 40 --corner tt`.
