#!/usr/bin/env bash
# fsm_flow: the calibration FSM routed by flow/run.sh (rows fsm_routed, fsm_slack_slow, fsm_slack_fast).
# violations sums the detailed router's last DRC count, Magic's DRC count on the final GDS,
# nets that break the antenna rule, signal nets left unrouted and Netgen's LVS mismatches.
# Each slack is the worst of setup and hold at its corner with the 5% derate, from OpenSTA on
# the routed layout with that corner's extraction. A missing report or line: no figure, exit 1.
set -euo pipefail
shopt -s inherit_errexit
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/flow"
checks="$out/checks"

fail() { echo "fsm_flow: $1" >&2; exit 1; }

bash "$root/flow/run.sh" || fail "flow/run.sh failed"

# one number from one line of a report
pick() {
  local value
  value=$(sed -n "$2" "$1" | tail -n 1)
  [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no '$3' in ${1#$root/}"
  echo "$value"
}

# LAYOUT
route_drc=$(pick "$out/logs/sky130hd/gaybo_cal_fsm/base/5_2_route.log" \
  's/.*DRT-0199\]  *Number of violations = \([0-9]*\).*/\1/p' "Number of violations")
magic_drc=$(pick "$checks/magic.log" 's/^magic_drc = \([0-9]*\)$/\1/p' magic_drc)
antenna=$(pick "$checks/check.log" 's/^antenna_nets = \([0-9]*\)$/\1/p' antenna_nets)
unrouted=$(pick "$checks/check.log" 's/^unrouted_nets = \([0-9]*\)$/\1/p' unrouted_nets)

# LVS
# Mismatched nets, devices, device counts and pins from Netgen's JSON; a result other than
# a unique match with no property error counts at least one.
[ -f "$checks/lvs.json" ] || fail "Netgen wrote no lvs.json"
grep -q '^Final result:' "$checks/netgen.log" || fail "Netgen printed no final result"
lvs=$(python3 - "$checks/lvs.json" "$checks/netgen.log" <<'EOF'
import json, sys
from collections import Counter

count = 0
for circuit in json.load(open(sys.argv[1])):
    count += len(circuit.get("badnets", [])) + len(circuit.get("badelements", []))
    if "devices" in circuit:
        first, second = (Counter(dict(side)) for side in circuit["devices"])
        count += sum(abs(first[k] - second[k]) for k in first.keys() | second.keys())
    if "nets" in circuit:
        count += abs(circuit["nets"][0] - circuit["nets"][1])
    if "pins" in circuit:
        first, second = circuit["pins"]
        count += sum(1 for pin in first + second if "no matching pin" in pin.lower())
        count += abs(len(first) - len(second))
log = open(sys.argv[2]).read()
final = log[log.rindex("Final result:"):]
if "Circuits match uniquely." not in final or "Property errors" in final:
    count = max(count, 1)
print(count)
EOF
) || fail "the LVS result could not be read"

# TIMING
slack() {
  local log="$checks/sta_$1.log" setup hold
  setup=$(pick "$log" 's/^setup_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' setup_slack_ns)
  hold=$(pick "$log" 's/^hold_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' hold_slack_ns)
  echo "# $1: setup slack $setup ns, hold slack $hold ns" >&2
  awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.3f\n", (s < h) ? s : h }'
}
slow=$(slack slow)
fast=$(slack fast)

echo "# routing DRC $route_drc, Magic DRC $magic_drc, antenna $antenna, unrouted $unrouted, LVS $lvs"
echo "violations = $((route_drc + magic_drc + antenna + unrouted + lvs))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
