th_offset: held-output offset with the inputs shorted, after the product's own trim, or before it (rows th_offset, th_offset_pre)
* One whole-circuit run, run twice for each mismatch sample by bench/th_offset.sh (two ngspice
* sessions, same seed, same netlist, so the same mismatch draw), which sets these variables:
*   testlvl=0 tstart=7.697u tstop=7.997u rec=th_offset_cal.rec   the product's calibration:
*     reset released at 150 ns, test = 0, the FSM (rtl/gaybo_cal_fsm.sv in d_cosim) searches
*     through the StrongARM; ready rises at 7.6 us; the four holds after ready are recorded
*   testlvl=1 tstart=0.697u tstop=0.997u rec=th_offset_pre.rec   test = 1: code 32, no trim
* (Two runs in one session do not serve: d_cosim keeps the FSM's state across reset, and a
* bridge whose input makes no new event leaves its output at 0 in the second run.)
* The held values are read 1 ns before each hold ends; offset is their largest magnitude
* (meas/offset.tcl), so an offset of either sign counts.
* Inputs shorted at 0.9 V through 200 ohm each. The search is the product's own, in d_cosim.
.include bench/gaybo_stim.spice
.include spice/gaybo_th.spice
.model gaybo_fsm d_cosim simulation="$ROOT/build/cosim/gaybo_cal_fsm_cosim.so" delay=100p
.param testlvl=0
vdd vdd 0 {vdd}
iref vdd ibias 10u
vrst rst_n 0 pwl(0 0 150n 0 150.2n {vdd})
vtest test 0 {testlvl*vdd}
xclk ph1 ph2 0 gaybo_clock
xsrc vinp vinn 0 gaybo_source amp=0
x1 vdd 0 vinp vinn outp outn ph1 ph2 ibias rst_n test ready t5 t4 t3 t2 t1 t0 gaybo_th
clp outp 0 2p
cln outn 0 2p
* reltol 1e-3 and ngspice's own step limit, KLU: offset_mv, offset_pre_mv and code agree with
* reltol 1e-5, vntol 1e-8, abstol 1e-14 and 0.5 ns steps within 4 uV (seeds 1-4, tt and
* ss_cold), in under half the time of reltol 1e-4 and 1 ns steps
.options reltol=1e-3 vntol=1e-7 abstol=1e-13 klu
.control
save v(outp) v(outn) v(ph1) v(ph2) v(vdd) v(ready) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
alterparam testlvl=$testlvl
reset
tran 100n $tstop $tstart
let vd = v(outp) - v(outn)
let hold = v(ph2)/v(vdd)
let track = v(ph1)/v(vdd)
let rdy = v(ready)/v(vdd)
let code = (32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/v(vdd)
let rdy_min = vecmin(rdy)
let code_end = code[length(code) - 1]
echo "code_end = $&code_end"
echo "ready_min = $&rdy_min"
linearize vd track hold
wrdata $rec vd track hold
.endc
.end
