#!/usr/bin/env bash
# th_ready_trim: calibration right after power-up with +10 mV, then -10 mV, of OTA input
# offset in series with the OTA's inp, in a copy of the top made in the run folder. Prints
# offset_mv (largest held value of both runs), code_p and code_n.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?}
cd "$dir"
sed -e 's/^xota vdd vss tp tn /xota vdd vss tpos tn /' "$root/spice/gaybo_th.spice" > gaybo_th_vos.spice
grep -q '^xota vdd vss tpos tn ' gaybo_th_vos.spice || { echo "th_ready_trim: OTA line not found to insert the offset" >&2; exit 1; }
sed -i 's/^\.ends gaybo_th_core$/vos tpos tp {vos}\n.ends gaybo_th_core/' gaybo_th_vos.spice
grep -q '^vos tpos tp {vos}' gaybo_th_vos.spice || { echo "th_ready_trim: offset source not inserted" >&2; exit 1; }
printf "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nsetcs sourcepath = ( \$sourcepath '%s' )\n" "$root" > .spiceinit
cat > th_ready_trim.spice <<DECK
th_ready_trim: calibration after power-up with a known OTA input offset of +10 mV and -10 mV
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/bench/gaybo_stim.spice
.include gaybo_th_vos.spice
.model gaybo_fsm d_cosim simulation="$root/build/cosim/gaybo_cal_fsm_cosim.so" delay=100p
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.param vos=10m
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd ibias pwl(0 0 100n 10u)
vrst rst_n 0 pwl(0 0 300n 0 300.2n {vdd})
vtest test 0 0
xclk ph1 ph2 0 gaybo_clock
xsrc vinp vinn 0 gaybo_source amp=0
x1 vdd 0 vinp vinn outp outn ph1 ph2 ibias rst_n test ready t5 t4 t3 t2 t1 t0 gaybo_th
clp outp 0 2p
cln outn 0 2p
.control
save v(outp) v(outn) v(ph1) v(ph2) v(vdd) v(ready) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
alterparam vos=\$vos
reset
tran 100n 8.097u 7.797u 1n uic
let rdy = v(ready)/v(vdd)
let code = (32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/v(vdd)
let c = code[length(code) - 1]
echo "code_end = \$&c"
let r = vecmin(rdy)
echo "ready_min = \$&r"
let vd = v(outp) - v(outn)
let hold = v(ph2)/v(vdd)
let track = v(ph1)/v(vdd)
linearize vd track hold
wrdata \$rec vd track hold
.endc
.end
DECK
# one ngspice session a run (d_cosim keeps the FSM's state across reset: see
# bench/th_offset.spice); the two runs go side by side, one thread each
pids=()
for s in p n; do
  v=10m; [ $s = n ] && v=-10m
  ngspice -b -D vos=$v -D rec=vos_$s.rec th_ready_trim.spice > run_$s.log 2>&1 &
  pids+=($!)
done
for i in 0 1; do
  s=p; [ $i = 1 ] && s=n
  wait "${pids[$i]}" || { tail -20 run_$s.log >&2; echo "th_ready_trim: ngspice failed (run $s)" >&2; exit 1; }
done
for s in p n; do
  if grep -qE '^(Error|ERROR)|[^a-z]error:' run_$s.log; then grep -iE 'error' run_$s.log | head >&2; exit 1; fi
  r=$(sed -n "s/^ready_min = //p" run_$s.log)
  c=$(sed -n "s/^code_end = //p" run_$s.log)
  [ -n "$r" ] && [ -n "$c" ] || { echo "th_ready_trim: run $s printed no code or ready" >&2; exit 1; }
  awk -v r="$r" 'BEGIN { exit !(r > 0.9) }' || { echo "th_ready_trim: ready not high through run $s's holds" >&2; exit 1; }
  echo "code_$s = $c"
done
p=$(tclsh "$root/meas/offset.tcl" vos_p.rec 4 off | sed -n 's/^off = //p')
n=$(tclsh "$root/meas/offset.tcl" vos_n.rec 4 off | sed -n 's/^off = //p')
[ -n "$p" ] && [ -n "$n" ] || { echo "th_ready_trim: offset records unreadable" >&2; exit 1; }
echo "offset_p_mv = $p"
echo "offset_n_mv = $n"
awk -v p="$p" -v n="$n" 'BEGIN { printf "offset_mv = %.4f\n", (p > n ? p : n) }'
