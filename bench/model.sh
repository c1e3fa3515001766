#!/usr/bin/env bash
# model: the real-number model against the transistors at one corner (rows model_match,
# model_sfdr). Three steps in $SIGNOFF_DIR, each on the corner's header and leaf cells:
# model/extract.tcl runs the block simulations and writes the model's parameters; Icarus runs
# gaybo_th_model on th_sfdr's stimulus (64 coherent held values); ngspice runs the whole
# circuit on bench/th_sfdr.spice, its own run. Prints sfdr_db (model), sfdr_err_db (|model -
# transistors|), and for information the circuit's and the model's HD3 and the kernel figures of
# the model's testbench (the switch's HD2 and HD3 by the Volterra paper's eq. 5, 14-16 and
# 20-22, and the loads of eq. 23 and of the 72 dBc bound). Exits non-zero, with
# no figure, when any step fails.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
[ -f "$root/build/cosim/gaybo_cal_fsm_cosim.so" ] || { echo "model: build/cosim is not built" >&2; exit 1; }
cd "$dir"
printf "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nsetcs sourcepath = ( \$sourcepath '%s' )\n" "$root" > .spiceinit

# EXTRACTION
tclsh "$root/model/extract.tcl" "$root" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" > extract.log 2>&1 \
  || { cat extract.log >&2; echo "model: extraction failed" >&2; exit 1; }
sed 's/^/# /' extract.log

# MODEL
iverilog -g2012 -I . -o model.vvp "$root/model/gaybo_th_model.sv" "$root/model/gaybo_th_model_tb.sv" \
  > iverilog.log 2>&1 || { cat iverilog.log >&2; echo "model: Icarus build failed" >&2; exit 1; }
vvp -n model.vvp +analysis +rec=model.rec > vvp.log 2>&1 || { cat vvp.log >&2; echo "model: Icarus run failed" >&2; exit 1; }
grep -E '^(volterra_[a-z0-9_]+|cl_[a-z0-9_]+) = [-0-9.eE+]+$' vvp.log \
  || { cat vvp.log >&2; echo "model: the model printed no kernel figures" >&2; exit 1; }
tclsh "$root/meas/sfdr.tcl" -record model > model_sfdr.log 2>&1 \
  || { cat model_sfdr.log >&2; echo "model: no SFDR from the model's record" >&2; exit 1; }

# TRANSISTORS
{ head -n 1 "$root/bench/th_sfdr.spice"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 "$root/bench/th_sfdr.spice" | sed "s|\$ROOT|$root|g"
} > th_sfdr.spice
ngspice -b th_sfdr.spice > th_sfdr.log 2>&1 || { tail -20 th_sfdr.log >&2; echo "model: ngspice failed" >&2; exit 1; }
if grep -qE '^(Error|ERROR)|[^a-z]error:' th_sfdr.log; then grep -iE 'error' th_sfdr.log | head >&2; exit 1; fi
tclsh "$root/meas/sfdr.tcl" th_sfdr > th_sfdr_sfdr.log 2>&1 \
  || { cat th_sfdr_sfdr.log >&2; echo "model: no SFDR from the whole circuit" >&2; exit 1; }

# FIGURES
pick() { sed -n "s/^$2 = \([-0-9.eE+]*\)$/\1/p" "$1"; }
ms=$(pick model_sfdr.log sfdr_db); cs=$(pick th_sfdr_sfdr.log sfdr_db)
mh=$(pick model_sfdr.log hd3_db); ch=$(pick th_sfdr_sfdr.log hd3_db)
[ -n "$ms" ] && [ -n "$cs" ] && [ -n "$mh" ] && [ -n "$ch" ] || { echo "model: a figure is missing" >&2; exit 1; }
echo "circuit_sfdr_db = $cs"
echo "circuit_hd3_db = $ch"
echo "model_hd3_db = $mh"
echo "sfdr_db = $ms"
awk -v m="$ms" -v c="$cs" 'BEGIN { d = m - c; printf "sfdr_err_db = %.2f\n", d < 0 ? -d : d }'
