#!/usr/bin/env bash
# model: the real-number model against the transistors at one corner (rows model_match,
# model_sfdr, model_switch_match, model_s1_pedestal, model_hold_check). Steps in $SIGNOFF_DIR,
# each on the corner's header and leaf cells: model/extract.tcl runs the block simulations and
# writes the model's parameters; Icarus runs gaybo_th_model on th_sfdr's stimulus through both
# sampling paths (the whole circuit, and the switch alone onto 2 pF a side), and once more with
# S1's pedestal zeroed; ngspice runs the whole circuit (bench/th_sfdr.spice), the pair alone
# (bench/switch_sfdr.spice) and the hold curve in place (model/extract_hold.spice), the check
# of the block run's curve. Prints sfdr_db (model) and sfdr_err_db (|model - whole circuit|),
# switch_err_db (|model - switch_sfdr|), s1_pedestal_shift_db, the two hold curves' HD3 and
# hold_hd3_err_db, with the figures behind each and, for information, the kernel figures.
# With --switch-only it stops after the extraction and the model's switch alone (for the make
# targets' load and body-tie records). Exits non-zero, with no figure, when any step fails.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
mode=all
case "${1:-}" in
  "") ;;
  --switch-only) mode=switch ;;
  *) echo "model: unknown option $1" >&2; exit 2 ;;
esac
[ -f "$root/build/cosim/gaybo_cal_fsm_cosim.so" ] || { echo "model: build/cosim is not built" >&2; exit 1; }
cd "$dir"
printf "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nsetcs sourcepath = ( \$sourcepath '%s' )\n" "$root" > .spiceinit
pick() { sed -n "s/^$2 = \([-0-9.eE+]*\)$/\1/p" "$1"; }
absdiff() { awk -v a="$1" -v b="$2" 'BEGIN { d = a - b; printf "%.2f\n", d < 0 ? -d : d }'; }

# EXTRACTION
tclsh "$root/model/extract.tcl" "$root" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" > extract.log 2>&1 \
  || { cat extract.log >&2; echo "model: extraction failed" >&2; exit 1; }
sed 's/^/# /' extract.log

# MODEL
iverilog -g2012 -I . -o model.vvp "$root/model/gaybo_th_model.sv" "$root/model/gaybo_th_model_tb.sv" \
  > iverilog.log 2>&1 || { cat iverilog.log >&2; echo "model: Icarus build failed" >&2; exit 1; }
model_run() {  # name plusargs...
  local name=$1; shift
  vvp -n model.vvp "$@" +rec=$name.rec > $name.log 2>&1 || { cat $name.log >&2; echo "model: Icarus run $name failed" >&2; exit 1; }
  tclsh "$root/meas/sfdr.tcl" -record $name > ${name}_sfdr.log 2>&1 \
    || { cat ${name}_sfdr.log >&2; echo "model: no SFDR from the record $name" >&2; exit 1; }
}
model_run model_switch +path=switch +analysis
grep -E '^(volterra_[a-z0-9_]+|cl_[a-z0-9_]+|pedestal_[a-z0-9_]+) = [-0-9.eE+]+$' model_switch.log \
  || { cat model_switch.log >&2; echo "model: the model printed no kernel figures" >&2; exit 1; }
msw=$(pick model_switch_sfdr.log sfdr_db)
[ -n "$msw" ] || { echo "model: a figure is missing" >&2; exit 1; }
echo "switch_model_sfdr_db = $msw"
echo "switch_model_hd3_db = $(pick model_switch_sfdr.log hd3_db)"
[ "$mode" = all ] || exit 0
model_run model
model_run model_no_s1 +no_s1_pedestal

# TRANSISTORS
deck() {  # bench file, its title line first, then the corner's header and cells
  { head -n 1 "$root/$1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    tail -n +2 "$root/$1" | sed "s|\$ROOT|$root|g"
  } > "$(basename "$1")"
}
ng() {  # deck log
  ngspice -b "$1" > "$2" 2>&1 || { tail -20 "$2" >&2; echo "model: ngspice failed ($1)" >&2; exit 1; }
  if grep -qE '^(Error|ERROR)|[^a-z]error:' "$2"; then grep -iE 'error' "$2" | head >&2; exit 1; fi
}
deck bench/th_sfdr.spice
# The model is held within 3 dB of this run at up to 104 dBc, where th_sfdr's reltol 1e-4 reads
# 0.5 dB high (ss_cold), so this copy runs at 1e-5; the row's own runs stay at 1e-4.
sed -i 's/^\.options reltol=1e-4 vntol=1e-7 abstol=1e-13$/.options reltol=1e-5 vntol=1e-8 abstol=1e-14/' th_sfdr.spice
grep -q '^\.options reltol=1e-5 vntol=1e-8 abstol=1e-14$' th_sfdr.spice \
  || { echo "model: th_sfdr.spice's tolerance line not found" >&2; exit 1; }
ng th_sfdr.spice th_sfdr.log
tclsh "$root/meas/sfdr.tcl" th_sfdr > th_sfdr_sfdr.log 2>&1 \
  || { cat th_sfdr_sfdr.log >&2; echo "model: no SFDR from the whole circuit" >&2; exit 1; }
deck bench/switch_sfdr.spice
ng switch_sfdr.spice switch_sfdr.log
tclsh "$root/meas/sfdr.tcl" switch_sfdr > switch_sfdr_sfdr.log 2>&1 \
  || { cat switch_sfdr_sfdr.log >&2; echo "model: no SFDR from the pair alone" >&2; exit 1; }
tclsh "$root/model/extract.tcl" -inplace "$root" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" > inplace.log 2>&1 \
  || { cat inplace.log >&2; echo "model: the hold curve in place failed" >&2; exit 1; }

# FIGURES
ms=$(pick model_sfdr.log sfdr_db); cs=$(pick th_sfdr_sfdr.log sfdr_db)
mh=$(pick model_sfdr.log hd3_db); ch=$(pick th_sfdr_sfdr.log hd3_db)
m0=$(pick model_no_s1_sfdr.log sfdr_db); csw=$(pick switch_sfdr_sfdr.log sfdr_db)
hb=$(pick extract.log block_hd3_db); hi=$(pick inplace.log inplace_hd3_db)
[ -n "$ms" ] && [ -n "$cs" ] && [ -n "$mh" ] && [ -n "$ch" ] && [ -n "$m0" ] && [ -n "$csw" ] \
  && [ -n "$hb" ] && [ -n "$hi" ] || { echo "model: a figure is missing" >&2; exit 1; }
echo "circuit_sfdr_db = $cs"
echo "circuit_hd3_db = $ch"
echo "model_hd3_db = $mh"
echo "sfdr_db = $ms"
echo "sfdr_err_db = $(absdiff "$ms" "$cs")"
echo "switch_circuit_sfdr_db = $csw"
echo "switch_circuit_hd3_db = $(pick switch_sfdr_sfdr.log hd3_db)"
echo "switch_err_db = $(absdiff "$msw" "$csw")"
echo "model_no_s1_sfdr_db = $m0"
echo "s1_pedestal_shift_db = $(absdiff "$ms" "$m0")"
echo "hold_hd3_block_db = $hb"
echo "hold_hd3_inplace_db = $hi"
echo "hold_hd3_err_db = $(absdiff "$hb" "$hi")"
