* gaybo_th: GAYBO, a 10 MS/s differential track-and-hold for a 12-bit SAR ADC (top cell).
* Wiring of the blocks, the two 2 pF sampling capacitors, the hold-stage switches S2, S2x,
* S3, S4 and the calibration FSM (rtl/gaybo_cal_fsm.sv through ngspice's d_cosim, built by the
* Makefile into build/cosim). Included by the benches; its leaf blocks are listed in
* signoff/gaybo.toml.
*
* Ports, in order:
*   vdd, vss        supply   1.7 .. 1.9 V, one supply
*   vinp, vinn      in       1.2 Vpp differential around 0.9 V (the bench drives each through 200 ohm)
*   outp, outn      out      held differential voltage, valid in ph2 once ready (2 pF load each)
*   ph1, ph2        in       10 MHz two-phase non-overlapping clock, 200 ps edges; ph1 track, ph2 hold
*   ibias           in       10 uA reference, sunk by the pin from a source at vdd
*   rst_n           in       active-low reset; calibration starts at its release
*   test            in       at reset release: load trim code 32 and skip the search
*   ready           out      samples valid
*   trim5 .. trim0  out      offset-binary trim code, 32 = no trim
*
* Flip-around (architecture.md, Signal path): in track B+- follow vin+- through S1 while S2,
* S2x hold the top plates T+- at vcmi (bottom-plate sampling: S2 opening on p1e is the
* sampling instant); in hold S3 puts B+- on outp/outn, so outp - outn = vinp - vinn at the
* instant, plus offset and 1/(A beta) gain error.
* Polarity: the OTA's outp falls when its inp rises (folded cascode, same-side output), so
* Cs+ from T+ (inp) to outp closes a negative loop.

.subckt gaybo_th vdd vss vinp vinn outp outn ph1 ph2 ibias rst_n test ready
+ trim5 trim4 trim3 trim2 trim1 trim0
xcore vdd vss vinp vinn outp outn ph1 ph2 ibias cal ota_rst cmp_en cmp
+ trim5 trim4 trim3 trim2 trim1 trim0 gaybo_th_core
xfsm vdd ph1 rst_n test cmp ota_rst cmp_en cal ready trim5 trim4 trim3 trim2 trim1 trim0
+ gaybo_fsm_bridged
.ends gaybo_th

* gaybo_th_core: the analog part of gaybo_th (every block but the FSM). Its extra ports
* are the FSM's: cal, ota_rst, cmp_en in, cmp out, trim5..trim0 in. Noise and DC decks drive
* them as fixed levels.
.subckt gaybo_th_core vdd vss vinp vinn outp outn ph1 ph2 ibias cal ota_rst cmp_en cmp
+ trim5 trim4 trim3 trim2 trim1 trim0
*---- blocks
xbias vdd vss ibias vcmi vocm vbp vbnr gaybo_bias
xclk vdd vss ph1 ph2 cal ota_rst cmp_en s1 s1b bhold p1e p2 p2b s4 s4b c1 c1b c2 c2b cmpclk
+ gaybo_clkgen
xsw vdd vss vinp vinn bp bn s1 s1b bhold wellp welln gaybo_switch_pair
xswell vdd wellp welln gaybo_switch_well
xota vdd vss tp tn outp outn cmfb fp fn vbp vbnr gaybo_ota
xcmfb vdd vss outp outn vocm vbnr cmfb c1 c1b c2 c2b gaybo_cmfb
xdac vdd vss fp fn vbp cal trim5 trim4 trim3 trim2 trim1 trim0 gaybo_trimdac
xcmp vdd vss outp outn cmpclk cmp gaybo_comparator

*---- sampling capacitors: 2 pF cap_mim_m3_1 each (31.5 x 31.5 um gave 2.003 pF at tt);
* bottom plate (c0 side, met3) on B, the driven node, top plate on the OTA input
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

*---- hold-stage switches (subcircuits below): S2+, S2- top plates to vcmi and S2x top plate to
* top plate on p1e; S3+, S3- B to the output on p2/p2b; S4 output to output on s4/s4b
xs2p tp p1e vcmi vss gaybo_th_s2
xs2n tn p1e vcmi vss gaybo_th_s2
xs2x tp p1e tn vss gaybo_th_s2
xs3p bp outp p2 p2b vdd vss gaybo_th_s3
xs3n bn outn p2 p2b vdd vss gaybo_th_s3
xs4 outp outn s4 s4b vdd vss gaybo_th_s4
.ends gaybo_th_core

* S2, S2x: plain nfet_01v8 at vcmi ~0.5 V, Vgs >= 1.2 V at 1.7 V. W/L 4/0.15: ~0.35 kohm at
* ss_cold (budget 1 kohm: 2 pF settles in 5 x 0.7 ns); channel charge ~3 fC, common to both
* sides, lands on 2 pF as ~1.5 mV of common mode; S2x, the same size, shares a mismatch of the
* S2+/S2- charges between the sides. Ports: a, gate, b, bulk.
.subckt gaybo_th_s2 a g b vss
xm a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gaybo_th_s2

* S3: lvt transmission gate (design review, finding 1: a standard-Vt pair is off at 0.9-1.2 V at
* ss_cold). n 30/0.15 + p 60/0.35: the first cut's 20 + 40 gave 415 ohm at 1.0-1.1 V at ss_cold
* (hold_ron), so x1.5 for the 0.3 kohm budget (Ron*Cs 0.6 ns inside the 4 ns settling time
* constant). Ports: a, b, gate, gate complement, wells.
.subckt gaybo_th_s3 a b g gb vdd vss
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends gaybo_th_s3

* S4: rail-driven lvt transmission gate (second plan review, case 3: no boosted gate across
* railed outputs). n 10/0.15 + p 20/0.35: the first cut's 5 + 10 gave 1.7 kohm at ss_cold
* (hold_ron), so x2 for the 1 kohm budget; shorts 2 x 2 pF in < 5 ns. Ports as S3.
.subckt gaybo_th_s4 a b g gb vdd vss
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends gaybo_th_s4

* gaybo_fsm_bridged: the FSM's d_cosim instance between its bridges. The model gaybo_fsm
* (d_cosim, simulation = $ROOT/build/cosim/gaybo_cal_fsm_cosim.so) is defined by the deck,
* which alone knows $ROOT. Clocked by ph1; bridges with explicit edges (200 ps) and
* thresholds at mid-supply.
.subckt gaybo_fsm_bridged vdd ph1 rst_n test cmp ota_rst cmp_en cal ready
+ trim5 trim4 trim3 trim2 trim1 trim0
afsm_in [cmp test rst_n ph1] [d_cmp d_test d_rstn d_clk] gaybo_fsm_in
afsm [d_cmp d_test d_rstn d_clk] [d_orst d_cen d_cal d_rdy d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ gaybo_fsm
afsm_out [d_orst d_cen d_cal d_rdy d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [ota_rst cmp_en cal ready trim5 trim4 trim3 trim2 trim1 trim0] gaybo_fsm_out
.model gaybo_fsm_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model gaybo_fsm_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=200p t_fall=200p input_load=1e-15
.ends gaybo_fsm_bridged
