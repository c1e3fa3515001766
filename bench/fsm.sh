#!/usr/bin/env bash
# fsm: the calibration FSM closed around the real-number model of the track-and-hold (rows
# fsm_bench: fsm.failures, no_wrap: fsm.wraps). Builds rtl/tb/gaybo_cal_fsm_tb.sv with
# rtl/gaybo_cal_fsm.sv and model/gaybo_th_model.sv under Verilator into build/fsm_tb and runs
# it from three fixed random initial states (+verilator+rand+reset+2, seeds 1 2 3). Prints each
# miss, then ready_cycles (the latest ready after a release, in clock cycles) and the sums of
# failures and wraps; exits non-zero, with no figure, when the build or a run fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/fsm_tb"
rm -rf "$out" && mkdir -p "$out"
verilator --binary --timing -Wall -Wno-fatal -Mdir "$out" -o tb --top-module gaybo_cal_fsm_tb \
  "$root/rtl/gaybo_cal_fsm.sv" "$root/model/gaybo_th_model.sv" "$root/rtl/tb/gaybo_cal_fsm_tb.sv" \
  > "$out/build.log" 2>&1 \
  || { cat "$out/build.log" >&2; echo "fsm: Verilator build failed" >&2; exit 1; }
fail=0; wrap=0; cycles=0
for seed in 1 2 3; do
  log="$out/run_$seed.log"
  "$out/tb" +verilator+rand+reset+2 +verilator+seed+$seed > "$log" 2>&1 \
    || { cat "$log" >&2; echo "fsm: run with seed $seed failed" >&2; exit 1; }
  f=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
  w=$(sed -n 's/^wraps = \([0-9]*\)$/\1/p' "$log")
  c=$(sed -n 's/^ready_cycles = \([0-9]*\)$/\1/p' "$log")
  [ -n "$f" ] && [ -n "$w" ] && [ -n "$c" ] \
    || { echo "fsm: seed $seed printed no figures" >&2; exit 1; }
  grep '^MISS ' "$log" | sed "s/^MISS /MISS seed $seed, /" || true
  fail=$((fail + f)); wrap=$((wrap + w)); [ "$c" -gt "$cycles" ] && cycles=$c
done
echo "ready_cycles = $cycles"
echo "failures = $fail"
echo "wraps = $wrap"
