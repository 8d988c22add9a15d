#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# run.sh: one candidate of the loop study under the project's benches
# ----------------------------------------------------------------------------------------------
# tests/cases/loop_study/run.sh CANDIDATE OUT BENCH... [-- SIGNOFF-SIM-OPTIONS]
# Copies benches/ into build/study/CANDIDATE/benches, puts the candidate's own starting guess
# (nodeset.inc) in place of bgr_nodeset.inc and its loop deck in place of loop.spice, and runs
# signoff sim on tests/cases/loop_study/study.toml into OUT. With STEP set (STEP=0.2u), the
# startup deck's transients take that largest step in place of 0.5 us, in a copy of its own.
set -euo pipefail
cand=$1 out=$2
shift 2
benches=() options=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do benches+=("$1"); shift; done
[ $# -gt 0 ] && shift && options=("$@")

here=tests/cases/loop_study
copy=build/study/$cand/benches${STEP:+_$STEP}
mkdir -p "$copy"
rsync -a --delete benches/ "$copy/"
cp "$here/$cand/nodeset.inc" "$copy/bgr_nodeset.inc"
cp "$here/$cand/loop.spice" "$copy/loop.spice"
if [ -n "${STEP:-}" ]; then
  sed -i "s/^\( *tran \)0\.5u /\1$STEP /" "$copy/startup.spice"
  grep -q "tran $STEP " "$copy/startup.spice" || { echo "run.sh: no transient in startup.spice took STEP"; exit 1; }
fi
# a candidate with a core current of its own brings its resistor array
rarray=build/netlist/midvbe_rarray.spice
[ -f "$here/$cand/midvbe_rarray.spice" ] && rarray=$here/$cand/midvbe_rarray.spice
exec signoff sim "$here/study.toml" -D cand="$cand" -D benches="$copy" -D rarray="$rarray" \
  --out "$out" "${options[@]}" "${benches[@]}"
