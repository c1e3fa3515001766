#!/usr/bin/env bash
# th_offset: the product's calibration over mismatch (rows th_offset, th_offset_pre), a command
# bench run by signoff once for each corner and mismatch sample. Runs bench/th_offset.spice in
# two ngspice sessions with the sample's header (models, corner, seed) and the leaf cells:
# the calibration (test = 0) and the fixed code (test = 1). Prints code (the calibrated trim
# code), offset_mv and offset_pre_mv (largest |held value| over four holds, mV). Exits
# non-zero, with no figure, when a run or a measure fails, or when ready is not high through
# the calibrated run's four holds.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
cd "$dir"
printf "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nsetcs sourcepath = ( \$sourcepath '%s' )\n" "$root" > .spiceinit
{ head -n 1 "$root/bench/th_offset.spice"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 "$root/bench/th_offset.spice" | sed "s|\$ROOT|$root|g"
} > th_offset.spice
run() {  # testlvl tstart tstop rec log
  ngspice -b -D testlvl=$1 -D tstart=$2 -D tstop=$3 -D rec=$4 th_offset.spice > "$5" 2>&1 \
    || { tail -20 "$5" >&2; echo "th_offset: ngspice failed ($5)" >&2; exit 1; }
  if grep -qE '^(Error|ERROR)|[^a-z]error:' "$5"; then grep -iE 'error' "$5" | head >&2; exit 1; fi
}
run 0 7.697u 7.997u th_offset_cal.rec cal.log
run 1 0.697u 0.997u th_offset_pre.rec pre.log
code=$(sed -n 's/^code_end = //p' cal.log)
rdy=$(sed -n 's/^ready_min = //p' cal.log)
[ -n "$code" ] && [ -n "$rdy" ] || { echo "th_offset: no code or ready level in cal.log" >&2; exit 1; }
awk -v r="$rdy" 'BEGIN { exit !(r > 0.9) }' || { echo "th_offset: ready not high through the four holds ($rdy)" >&2; exit 1; }
echo "code = $code"
tclsh "$root/meas/offset.tcl" th_offset_cal.rec 4 offset_mv
tclsh "$root/meas/offset.tcl" th_offset_pre.rec 4 offset_pre_mv
