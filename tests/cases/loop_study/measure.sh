#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# measure.sh: every figure of the loop study for one candidate
# ----------------------------------------------------------------------------------------------
# tests/cases/loop_study/measure.sh CANDIDATE [--mismatch]
# Runs the benches into build/study/runs/CANDIDATE/, one folder a bench, and keeps what signoff
# printed in NAME.txt beside it; figures.py reads them. startup_fine is the startup bench with a
# largest step of 0.2 us (run.sh, STEP).
set -euo pipefail
cand=$1
here=tests/cases/loop_study
out=build/study/runs/$cand
rm -rf "$out"
mkdir -p "$out"

five=tt,ss_cold_2v4,ff_hot_5v0,sf_hot_2v4,fs_cold_5v0
run() {
  local name=$1
  shift
  "$here/run.sh" "$cand" "$out/$name" "$@" > "$out/$name.txt" 2>&1 || true
}

run loop loop -- --samples 0 --corner $five,ss_cold_2v4_rlow,ss_cold_5v0
run startup startup -- --samples 0 --corner tt,ss_cold_2v4,fs_cold_5v0,ss_cold_5v0
STEP=0.2u run startup_fine startup -- --samples 0 --corner tt,ss_cold_2v4,fs_cold_5v0,ss_cold_5v0
run iq iq -- --samples 0 --corner $five
run psrr psrr -- --samples 0 --corner tt
run pd pd -- --samples 0 --corner $five
if [ "${2:-}" = "--mismatch" ]; then
  run mismatch iq -- --samples 40 --corner tt
fi
echo "$cand: $(ls "$out"/*.txt | wc -l) benches run into $out"
