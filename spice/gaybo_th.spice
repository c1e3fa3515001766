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

* HOLD NETWORK
* Cs, S2, S2x, S3, S4
xhold vdd vss tp tn bp bn outp outn vcmi p1e p2 p2b s4 s4b gaybo_hold_network

* WIRE LOADS
* ~0.1 fF per um of route between blocks; the blocks carry their own
cbp bp vss 6f
cbn bn vss 6f
coutp outp vss 10f
coutn outn vss 10f
cvcmi vcmi vss 15f
.ends gaybo_th_core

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
