#!/usr/bin/env bash
# gaybo_cal_fsm through the stock OpenROAD flow on sky130hd, and the checks of its routed layout.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

fail() { echo "flow: $1" >&2; [ -f "$2" ] && tail -n 20 "$2" >&2; exit 1; }

rm -rf "$out"
mkdir -p "$out/checks"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out")
export FLOW_RESULTS="$out/results/sky130hd/gaybo_cal_fsm/base"
export FLOW_CHECKS="$out/checks"
export FLOW_SDC="$root/flow/constraint.sdc"

# FLOW
(cd "$out" && "${orfs[@]}") > "$out/flow.log" 2>&1 || fail "the OpenROAD flow failed" "$out/flow.log"

# ROUTED DESIGN
openroad -no_init -no_splash -exit -threads 1 "$root/flow/check.tcl" \
  > "$out/checks/check.log" 2>&1 || fail "the check of the routed design failed" "$out/checks/check.log"

# MAGIC
(cd "$out/checks" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$root/flow/extract.tcl") < /dev/null > "$out/checks/magic.log" 2>&1 \
  || fail "Magic failed" "$out/checks/magic.log"
[ -s "$out/checks/gaybo_cal_fsm.spice" ] || fail "Magic wrote no extracted netlist" "$out/checks/magic.log"

# NETGEN
(cd "$out/checks" && netgen -batch source "$root/flow/lvs.tcl") < /dev/null > "$out/checks/netgen.log" 2>&1 \
  || fail "Netgen failed" "$out/checks/netgen.log"

# TIMING
for corner in slow fast; do
  upper=${corner^^}
  liberty=$(cd "$out" && "${orfs[@]}" -s "print-${upper}_LIB_FILES" | sed -n "s/^${upper}_LIB_FILES: //p")
  rules=$(cd "$out" && "${orfs[@]}" -s "print-${upper}_RCX_RULES" | sed -n "s/^${upper}_RCX_RULES: //p")
  [ -f "$liberty" ] && [ -f "$rules" ] || fail "no Liberty or extraction rules for the $corner corner" /dev/null
  CORNER=$corner CORNER_LIBERTY=$liberty CORNER_RULES=$rules \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" \
    > "$out/checks/sta_$corner.log" 2>&1 || fail "timing at the $corner corner failed" "$out/checks/sta_$corner.log"
done
