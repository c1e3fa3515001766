#!/usr/bin/env bash
# fsm: RTL bench of the calibration FSM (rows no_wrap: fsm.wraps; fsm.failures printed).
# Builds rtl/tb/gaybo_cal_fsm_tb.sv with Verilator into build/fsm_tb and runs it from three
# fixed random initial states (+verilator+rand+reset+2, seeds 1 2 3). Prints the sums of
# failures and wraps; exits non-zero, with no figure, when the build or a run fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/fsm_tb"
mkdir -p "$out"
verilator --binary --timing -Wall -Wno-fatal -Mdir "$out" -o tb --top-module gaybo_cal_fsm_tb \
  "$root/rtl/gaybo_cal_fsm.sv" "$root/rtl/tb/gaybo_cal_fsm_tb.sv" > "$out/build.log" 2>&1 \
  || { cat "$out/build.log" >&2; echo "fsm: Verilator build failed" >&2; exit 1; }
fail=0; wrap=0
for seed in 1 2 3; do
  log="$out/run_$seed.log"
  "$out/tb" +verilator+rand+reset+2 +verilator+seed+$seed > "$log" 2>&1 \
    || { cat "$log" >&2; echo "fsm: run with seed $seed failed" >&2; exit 1; }
  f=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log"); w=$(sed -n 's/^wraps = \([0-9]*\)$/\1/p' "$log")
  [ -n "$f" ] && [ -n "$w" ] || { echo "fsm: seed $seed printed no figures" >&2; exit 1; }
  grep '^MISS' "$log" | sed "s/^/# seed $seed: /" || true
  fail=$((fail + f)); wrap=$((wrap + w))
done
echo "failures = $fail"
echo "wraps = $wrap"
