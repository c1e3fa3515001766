th_step: full-scale step, held output error 40 ns into hold against its final value (row th_settle)
* From the operating point with test = 1 (code 32, no search, ready at ~2.7 us). The input sits
* at -full scale until the first track after ready (2800 ns), then steps to +full scale, and
* that hold phase is stretched to 400 ns (2849 .. 3249 ns).
* err_mv = |vd(2849 ns + 40 ns) - vd(3248 ns)|; no figure unless ready is high at the step.
.include bench/gaybo_stim.spice
.include spice/gaybo_th.spice
.model gaybo_fsm d_cosim simulation="$ROOT/build/cosim/gaybo_cal_fsm_cosim.so" delay=100p
vdd vdd 0 {vdd}
iref vdd ibias 10u
vrst rst_n 0 pwl(0 0 150n 0 150.2n {vdd})
vtest test 0 {vdd}
* clocks: the specification's two phases up to 2800 ns, then one track phase and a 400 ns hold
xclk p1c p2c 0 gaybo_clock
vph2b p2s 0 pwl(0 0 2849n 0 2849.2n {vdd} 3249n {vdd} 3249.2n 0)
bph1 ph1 0 v = time < 2850n ? v(p1c) : 0
bph2 ph2 0 v = time < 2800n ? v(p2c) : v(p2s)
* input: -0.6 V differential, then +0.6 V from 2800 ns (200 ps edge), 200 ohm per side
vsp sp 0 pwl(0 0.6 2800n 0.6 2800.2n 1.2)
vsn sn 0 pwl(0 1.2 2800n 1.2 2800.2n 0.6)
rsp sp vinp 200
rsn sn vinn 200
x1 vdd 0 vinp vinn outp outn ph1 ph2 ibias rst_n test ready t5 t4 t3 t2 t1 t0 gaybo_th
clp outp 0 2p
cln outn 0 2p
* tolerances as th_sfdr's
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.tran 0.1n 3249n 0 0.1n
.control
save v(outp) v(outn) v(ready) v(vdd)
run
meas tran rdy find v(ready) at=2799n
meas tran vsup find v(vdd) at=2799n
if rdy lt 0.9*vsup
  echo "th_step: ready is low at the step"
  quit 1
end
let vd = v(outp) - v(outn)
meas tran v40 find vd at=2889n
meas tran vfin find vd at=3248n
let err_mv = abs(v40 - vfin) * 1000
echo "err_mv = $&err_mv"
* the held output for the datasheet's curve (doc/plot_curves.py)
wrdata th_step_wave.txt vd
.endc
.end
