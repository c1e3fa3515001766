.subckt gaybo_th vdd vss vinp vinn outp outn ph1 ph2 ibias rst_n test ready
+ trim5 trim4 trim3 trim2 trim1 trim0
xcore vdd vss vinp vinn outp outn ph1 ph2 ibias cal ota_rst cmp_en cmp
+ trim5 trim4 trim3 trim2 trim1 trim0 gaybo_th_core
xfsm vdd ph1 rst_n test cmp ota_rst cmp_en cal ready trim5 trim4 trim3 trim2 trim1 trim0
+ gaybo_fsm_bridged
.ends gaybo_th

* Analog part alone: noise and DC decks drive the FSM's pins as fixed levels.
.subckt gaybo_th_core vdd vss vinp vinn outp outn ph1 ph2 ibias cal ota_rst cmp_en cmp
+ trim5 trim4 trim3 trim2 trim1 trim0
* BLOCKS
xbias vdd vss ibias vcmi vocm vbp vbnr gaybo_bias
xclk vdd vss ph1 ph2 cal ota_rst cmp_en s1 s1b bhold p1e p2 p2b s4 s4b c1 c1b c2 c2b cmpclk
+ gaybo_clkgen
xsw vdd vss vinp vinn bp bn s1 s1b bhold wellp welln gaybo_switch_pair
xswell vdd wellp welln gaybo_switch_well
xota vdd vss tp tn outp outn cmfb fp fn vbp vbnr gaybo_ota
xcmfb vdd vss outp outn vocm vbnr cmfb c1 c1b c2 c2b gaybo_cmfb
xdac vdd vss fp fn vbp cal trim5 trim4 trim3 trim2 trim1 trim0 gaybo_trimdac
xcmp vdd vss outp outn cmpclk cmp gaybo_comparator

* SAMPLING CAPACITORS
* 31.5 x 31.5 um: 2.003 pF at tt; bottom plate (met3) on the driven B side
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* HOLD-STAGE SWITCHES
* S2 top plates to vcmi, S2x across them, on p1e; S3 B to output on p2; S4 across the outputs
xs2p tp p1e vcmi vss gaybo_th_s2
xs2n tn p1e vcmi vss gaybo_th_s2
xs2x tp p1e tn vss gaybo_th_s2
xs3p bp outp p2 p2b vdd vss gaybo_th_s3
xs3n bn outn p2 p2b vdd vss gaybo_th_s3
xs4 outp outn s4 s4b vdd vss gaybo_th_s4

* WIRE LOADS
* ~0.1 fF per um of route between blocks; the blocks carry their own
ctp tp vss 4f
ctn tn vss 4f
cbp bp vss 6f
cbn bn vss 6f
coutp outp vss 10f
coutn outn vss 10f
cvcmi vcmi vss 15f
.ends gaybo_th_core

.subckt gaybo_th_s2 a g b vss
* 4/0.15 at vcmi ~0.5 V: ~0.35 kohm at ss_cold, ~3 fC of channel charge common to both sides
xm a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gaybo_th_s2

.subckt gaybo_th_s3 a b g gb vdd vss
* lvt pair: a standard-Vt pair is off at 0.9-1.2 V at ss_cold
* n 30/0.15 + p 60/0.35: <= 0.3 kohm over the output range at ss_cold
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends gaybo_th_s3

.subckt gaybo_th_s4 a b g gb vdd vss
* Rail-driven lvt pair, never boosted, because the outputs can sit at the rails in calibration.
* n 10/0.15 + p 20/0.35: <= 1 kohm at ss_cold, shorts 2 x 2 pF in < 5 ns
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends gaybo_th_s4

* The deck defines the d_cosim model gaybo_fsm, because only the deck knows $ROOT.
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
