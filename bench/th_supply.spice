th_supply: supply current at 10 MS/s, full-scale 4.84375 MHz input, after ready (row th_idd)
* From the operating point with test = 1; ready rises after the synchroniser and N_WAIT.
* idd_ma = mean current out of the vdd source over the 16 cycles 2.8 .. 4.4 us, which includes
* the 10 uA reference that the bench draws from vdd (the whole supply current of the part).
* The run fails (no figure) unless ready is high through the window.
.include bench/gaybo_stim.spice
.include spice/gaybo_th.spice
.model gaybo_fsm d_cosim simulation="$ROOT/build/cosim/gaybo_cal_fsm_cosim.so" delay=100p
vdd vdd 0 {vdd}
iref vdd ibias 10u
vrst rst_n 0 pwl(0 0 150n 0 150.2n {vdd})
vtest test 0 {vdd}
xclk ph1 ph2 0 gaybo_clock
xsrc vinp vinn 0 gaybo_source amp=0.3
x1 vdd 0 vinp vinn outp outn ph1 ph2 ibias rst_n test ready t5 t4 t3 t2 t1 t0 gaybo_th
clp outp 0 2p
cln outn 0 2p
* tolerances as th_sfdr's
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.tran 1n 4.4u 0 1n
.control
save v(ready) i(vdd) v(vdd)
run
meas tran rdy_min min v(ready) from=2.8u to=4.4u
meas tran iavg avg i(vdd) from=2.8u to=4.4u
if rdy_min lt 0.9 * v(vdd)[0]
  echo "th_supply: ready is not high through the window"
  quit 1
end
let idd_ma = -iavg * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
