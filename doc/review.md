# GAYBO review table

Each finding of the plan's design review (the document "GAYBO design review of the plan",
sections Serious and Moderate) and each case of the second review of the plan (issue 4,
"Cases from a second review of the plan"), with the run that shows it handled and its result
so far. Runs are `signoff sim signoff/gaybo.toml BENCH --corner C` on the schematic (the
switch pair is not drawn yet), made on 2026-12-24 with the netlists of this commit; the CI
run of `make test` repeats those that rows use (all but hold_ron and the block benches).

## The plan's review

| # | finding | handled by | run | result so far |
|---|---|---|---|---|
| 1 | plain switches do not conduct at the common modes | PMOS lvt OTA input pair at vcmi ~0.5 V; S2, S2x plain nfet at vcmi; S3, S4 lvt transmission gates, sized at ss_cold | hold_ron at every corner; th_step, th_sfdr at ss_cold | ss_cold: S2 580 ohm (budget 1 k), S3 276 ohm (300), S4 836 ohm (1 k) after S3 and S4 were widened (doc/failures.md, top cell 1); th_step 0.011 mV, th_sfdr 82.6 dBc at ss_cold |
| 2 | the trim search has memory | ota_rst closes S4 for the first cycle of every trial (rtl/gaybo_cal_fsm.sv; gaybo_clkgen's s4 = (ph1 and not cal) or ota_rst) | th_offset, 16 mismatch samples a corner, code and offset printed | worst of 16 samples: 0.550 mV (tt), 0.398 (ss_cold), 0.728 (ss_hot), 0.682 (ff_hot), limit 1.5; residuals within one LSB, no sign of memory; codes 28-34 |
| 3 | th_offset judged a Tcl search | th_offset runs the product's calibration, FSM in d_cosim, from reset release through ready and four holds; offset_pre from a second run (test = 1) of the same sample | th_offset | as row 2; a sign error would drive the code to 0 or 63 (the codes stay within 28-34 over the four corners) |
| 4 | one-LSB residual; code 32 not zero | a fixed unit cell on the down side (code 32 = zero) and a cal-only half-LSB unit (gaybo_trimdac) | trim_span (null32_mv, dnl_lsb), th_offset | null32_mv -0.001 to -0.002 mV, DNL 0.010-0.011 LSB, span 21.1-27.6 mV over corners; the cal unit moves the null by -0.498 LSB (trim_span's information line) |
| 5 | the switch row read single-ended fails on a junction term | switch_sfdr measures v(B+) - v(B-); se_hd2_db printed for information | switch_sfdr at every corner | differential SFDR 80.0-83.5 dBc (limit 72); single-ended HD2 -63 to -70 dBc, as the finding foresaw |
| 6 | CI time | runs from the operating point where power-up is not the figure; test = 1 lets cal fall after the synchroniser; tolerances and step limits chosen per bench | each bench's run time, and CI's wall time | th_sfdr 21 s per simulated us (reltol 1e-4, 0.5 ns step), th_offset 10 s per us (1 ns step); all whole-circuit benches at all corners took 25 min on 8 cores; CI's wall time in the README |
| 7 | th_ready never asserted reset | rst_n low through the 100 ns ramp, released at 300 ns; ready 0 while rst_n is low; the FSM's RTL bench starts from random initial states (three seeds) | th_ready at every corner; fsm | t_ready 7.40 us, valid_before_cal 0 at every corner; fsm: failures 0, wraps 0 |
| 8 | the SC CMFB has no DC solution | DC, AC and noise decks close the CM loop with a stated fixture (trim_span, ota_ac, ota_noise, th_noise); th_noise fails when its hold operating point is more than 20 mV off vocm | th_noise at every corner (85 C) | ocm_err_mv -0.49 to 0.07; vn_uv 144-156 uV (limit 180) |
| 9 | gate-source at ff_hot | the body moves >= 1 ns after S1's gate is low (gaybo_clkgen: bhold 1.27-2.50 ns after s1, clkgen_edges); vgs_max names the device | th_sfdr, th_ready at ff_hot | vgs_max 1.954 V at ff_hot (xm8n of the pair, kn to gn; limit 1.98, budget 1.90: the budget is missed by the clock generator's 40-55 mV edge overshoot on s1 and the gate's dip below vss, still open against the budget) |

## The second review of the plan (issue 4)

| case | handled by | run | result so far |
|---|---|---|---|
| 1 th_offset passes any negative offset | offset_mv is the largest \|v(outp) - v(outn)\| over the four holds after ready (meas/offset.tcl), a magnitude; a measurement test in which a -3 mV record must read 3 mV, above the limit | meas/tests/run.tcl (case offset); th_offset | the test passes; th_offset as above |
| 2 no row judges the trim when calibration follows power-up | bench th_ready_trim: a +10 mV, then -10 mV OTA input offset in series with the OTA's inp, in a copy of the top netlist made in the run folder; each run powers up as th_ready does and calibrates; the project's row th_trim_powerup (<= 1.5 mV, every corner) | th_ready_trim at every corner | 0.457 mV (tt), 0.262 (ss_cold), 0.302 (ss_hot), 0.365 (ff_hot), limit 1.5; codes 45 and 19 at tt for +10 and -10 mV |
| 3 vgs_max never sees calibration, where S4 closes across railed outputs | S4 is a rail-driven lvt transmission gate (no boosted gate); th_ready prints vgs_max_v through power-up and calibration over the same device list as th_sfdr; the project's row vgs_max_cal (<= 1.98 V, every corner) | th_ready at every corner | the run found 2.47 V (tt) and 2.65 V (ff_hot) on the switch pair's clock doubler at the first edges after calibration, fixed (doc/failures.md, switch pair 7-11); now CALvgs_max 1.954 V at ff_hot (xm8n of the pair, kn to gn; limit 1.98, budget 1.90: the budget is missed by the clock generator's 40-55 mV edge overshoot on s1 and the gate's dip below vss, still open against the budget) |
