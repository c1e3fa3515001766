#!/usr/bin/env bash
# fsm_reset: reset test of the calibration FSM in Icarus Verilog (row fsm_reset: fsm_reset.unknown_outputs).
# Runs rtl/tb/gaybo_cal_fsm_reset_tb.sv on the RTL, then on a gate-level netlist that Yosys
# synthesises here onto sky130_fd_sc_hd, simulated with the kit's functional cell models.
# unknown_outputs sums, over both runs, the output bits seen unknown once rst_n was first
# asserted and the strobes that saw ready high while rst_n was low. A failed build or run, or
# a run that prints no count: no figure, exit 1.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/fsm_reset"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
rm -rf "$out"
mkdir -p "$out"

fail() { echo "fsm_reset: $1" >&2; [ -f "$2" ] && tail -n 20 "$2" >&2; exit 1; }

# SYNTHESIS
cat > "$out/synth.ys" <<EOF
read_slang $root/rtl/gaybo_cal_fsm.sv --top gaybo_cal_fsm
synth -top gaybo_cal_fsm -flatten
dfflibmap -liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
abc -liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
write_verilog -noattr -noexpr $out/gaybo_cal_fsm_gates.v
EOF
yosys -q -l "$out/synth.log" "$out/synth.ys" > /dev/null 2>&1 || fail "Yosys failed" "$out/synth.log"
grep -q 'sky130_fd_sc_hd__df' "$out/gaybo_cal_fsm_gates.v" || fail "the netlist has no kit flip-flop" "$out/synth.log"

# BUILD
# FUNCTIONAL picks the kit's models without timing checks; a 0.1 ns unit delay keeps
# zero-delay races out of the register chains.
iverilog -g2012 -o "$out/rtl.vvp" -s gaybo_cal_fsm_reset_tb \
  "$root/rtl/gaybo_cal_fsm.sv" "$root/rtl/tb/gaybo_cal_fsm_reset_tb.sv" > "$out/rtl_build.log" 2>&1 \
  || fail "the RTL build failed" "$out/rtl_build.log"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o "$out/gates.vvp" -s gaybo_cal_fsm_reset_tb \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
  "$out/gaybo_cal_fsm_gates.v" "$root/rtl/tb/gaybo_cal_fsm_reset_tb.sv" > "$out/gates_build.log" 2>&1 \
  || fail "the gate-level build failed" "$out/gates_build.log"

# RUN
total=0
for view in rtl gates; do
  log="$out/$view.log"
  vvp -n "$out/$view.vvp" > "$log" 2>&1 || fail "the $view run failed" "$log"
  bits=$(sed -n 's/^unknown_bits = \([0-9]*\)$/\1/p' "$log")
  high=$(sed -n 's/^ready_high = \([0-9]*\)$/\1/p' "$log")
  [ -n "$bits" ] && [ -n "$high" ] || fail "the $view run printed no counts" "$log"
  grep '^MISS' "$log" | sed "s/^/# $view: /" || true
  echo "# $view: $bits unknown output bits, $high strobes with ready high in reset"
  total=$((total + bits + high))
done
echo "unknown_outputs = $total"
