extract_hold: the hold stage's closed-loop static curve in place, the check of extract_hold_block's
* The whole circuit (spice/gaybo_th.spice) from the operating point with test = 1 (code 32, ready
* at ~2.7 us), with the inputs stepped through DC levels instead of a sine. The model takes its
* curve from extract_hold_block; the bench model runs this deck too and holds the two fits' HD3
* within 1.5 dB. Each track samples one differential level and each hold starts from the shorted
* outputs: two holds at +0.6 and -0.6 V after ready, then +/-0.15, +/-0.3, +/-0.45, +/-0.6 V,
* each read 1 ns before its hold ends, 48 ns in, where the product is read (extract_hold.rec).
* The slew rate, the time constant and p1e's fall rate are printed as extract_hold_block prints
* them.
.include bench/gaybo_stim.spice
.include spice/gaybo_th.spice
.model gaybo_fsm d_cosim simulation="$ROOT/build/cosim/gaybo_cal_fsm_cosim.so" delay=100p

* SOURCES
vss vss 0 0
vdd vdd vss {vdd}
iref vdd ibias 10u
vrst rst_n 0 pwl(0 0 150n 0 150.2n {vdd})
vtest test 0 {vdd}
xclk ph1 ph2 0 gaybo_clock
* DC levels, 200 ohm per side
vsp sp 0 pwl(0 1.2 2798.5n 1.2 2798.7n 1.2 2898.5n 1.2 2898.7n 0.6
+ 2998.5n 0.6 2998.7n 0.975 3098.5n 0.975 3098.7n 0.825 3198.5n 0.825 3198.7n 1.05
+ 3298.5n 1.05 3298.7n 0.75 3398.5n 0.75 3398.7n 1.125 3498.5n 1.125 3498.7n 0.675
+ 3598.5n 0.675 3598.7n 1.2 3698.5n 1.2 3698.7n 0.6)
vsn sn 0 pwl(0 0.6 2798.5n 0.6 2798.7n 0.6 2898.5n 0.6 2898.7n 1.2
+ 2998.5n 1.2 2998.7n 0.825 3098.5n 0.825 3098.7n 0.975 3198.5n 0.975 3198.7n 0.75
+ 3298.5n 0.75 3298.7n 1.05 3398.5n 1.05 3398.7n 0.675 3498.5n 0.675 3498.7n 1.125
+ 3598.5n 1.125 3598.7n 0.6 3698.5n 0.6 3698.7n 1.2)
rsp sp vinp 200
rsn sn vinn 200

* DUT
x1 vdd vss vinp vinn outp outn ph1 ph2 ibias rst_n test ready t5 t4 t3 t2 t1 t0 gaybo_th

* LOAD
clp outp 0 2p
cln outn 0 2p

* reltol 1e-5: the curve's nonlinear part is a few uV
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.tran 0.1n 3.8u 2.7u 0.05n
.control
save outp outn ph2 vdd ready x1.xcore.p1e
run
let vo = v(outp) - v(outn)
let dvo = abs(deriv(vo))
meas tran slew_a max dvo from=3.651u to=3.697u
meas tran slew_b max dvo from=3.751u to=3.797u
meas tran vo_end find vo at=3.797u
let err = abs(vo - vo_end)
meas tran t1 when err=10m fall=last from=3.749u to=3.797u
meas tran t2 when err=0.1m fall=last from=3.749u to=3.797u
let dp1e = deriv(v(x1.xcore.p1e))
meas tran p1e_fall min dp1e from=3.74u to=3.75u
let rdy = v(ready)/v(vdd)
meas tran rdy_min min rdy from=2.79u to=3.8u
let slew = 0.5*(slew_a + slew_b)/1e9
let tau = (t2 - t1)/ln(100)*1e9
let p1e_rate = -p1e_fall/1e9
echo "hold ready_min = $&rdy_min"
echo "hold slew_v_ns = $&slew"
echo "hold tau_ns = $&tau"
echo "hold p1e_fall_v_ns = $&p1e_rate"
let hold = v(ph2)/v(vdd)
linearize vo hold
wrdata extract_hold.rec vo hold
.endc
.end
