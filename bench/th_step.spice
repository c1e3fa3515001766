th_step: full-scale step, held output error 40 ns into hold against its final value (row th_settle)
* From the operating point with test = 1 (code 32, no search). The differential input sits at
* -full scale (-0.6 V) for six cycles, so the output holds -0.6 V; it steps to +full scale at
* the start of the seventh track phase (600 ns), and that hold phase is stretched to 400 ns
* (649 .. 1049 ns). err_mv = |vd(649 ns + 40 ns) - vd(1048 ns)|.
.include bench/gaybo_stim.spice
.include spice/gaybo_th.spice
.model gaybo_fsm d_cosim simulation="$ROOT/build/cosim/gaybo_cal_fsm_cosim.so" delay=100p
vdd vdd 0 {vdd}
iref vdd ibias 10u
vrst rst_n 0 pwl(0 0 150n 0 150.2n {vdd})
vtest test 0 {vdd}
* clocks: the specification's two phases up to 600 ns, then one track phase and a 400 ns hold
xclk p1c p2c 0 gaybo_clock
vph2b p2s 0 pwl(0 0 649n 0 649.2n {vdd} 1049n {vdd} 1049.2n 0)
bph1 ph1 0 v = time < 650n ? v(p1c) : 0
bph2 ph2 0 v = time < 600n ? v(p2c) : v(p2s)
* input: -0.6 V differential, then +0.6 V from 600 ns (200 ps edge), 200 ohm per side
vsp sp 0 pwl(0 0.6 600n 0.6 600.2n 1.2)
vsn sn 0 pwl(0 1.2 600n 1.2 600.2n 0.6)
rsp sp vinp 200
rsn sn vinn 200
x1 vdd 0 vinp vinn outp outn ph1 ph2 ibias rst_n test ready t5 t4 t3 t2 t1 t0 gaybo_th
clp outp 0 2p
cln outn 0 2p
* reltol 1e-4: the 64 held samples agree with reltol 1e-5 within 0.01 dB of SFDR at tt, where
* ngspice's default (1e-3) read 0.5 dB low (th_sfdr, tt, both runs in doc/failures.md)
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.tran 0.1n 1049n 0 0.1n
.control
save v(outp) v(outn)
run
let vd = v(outp) - v(outn)
meas tran v40 find vd at=689n
meas tran vfin find vd at=1048n
let err_mv = abs(v40 - vfin) * 1000
echo "err_mv = $&err_mv"
.endc
.end
