extract_hold_block: the hold stage's closed-loop static curve from its blocks, its slew rate and time constant
* The hold stage's blocks without the FSM, the comparator and the common-mode divider:
* gaybo_ota, gaybo_cmfb, gaybo_trimdac, gaybo_switch_pair with gaybo_switch_well, gaybo_clkgen,
* gaybo_bias for the OTA's bias currents, gaybo_hold_network and the wire loads of
* spice/gaybo_th.spice. The FSM's pins are tied as after ready at test = 1: cal = ota_rst =
* cmp_en = 0, code 32. A fixture in place of any of these blocks moved E3 or E5 by more than
* 1 dB at tt or ss_hot: 10 uA bias currents (the mirrors give 1 to 3 % more or less), a fixed
* resistance for the pair (S1's turn-off pulls ~50 fC a side out of B after S2 has opened; the
* common-mode step reaches the outputs as S3 closes and the SC CMFB is still taking it back
* when the curve is read), fixed currents for the DAC (its outputs on the folding nodes shape
* the ringing), a static common-mode loop for the CMFB, replayed clock edges.
* Bench fixtures: gaybo_clock (bench/gaybo_stim.spice), DC levels through 200 ohm a side, vcmi
* and vocm as ideal sources at the divider's 10/36 and 20/36 vdd, 2 pF loads.
* The levels and readings are extract_hold's: each track samples one differential level and each
* hold starts from the shorted outputs, two holds at +0.6 and -0.6 V from 2.8 us, then +/-0.15,
* +/-0.3, +/-0.45, +/-0.6 V, each read 1 ns before its hold ends, 48 ns in
* (extract_hold_block.rec). The slew rate is the largest |d(outp - outn)/dt| of the last two holds
* from 2 ns in, the time constant the last hold's tail from 10 mV to 0.1 mV of error; the fall
* rate of p1e, S2's gate, is printed for the sampling-time error.
.include bench/gaybo_stim.spice
.include spice/gaybo_th.spice

* SOURCES
vss vss 0 0
vdd vdd vss {vdd}
iref vdd ibias 10u
xclk ph1 ph2 0 gaybo_clock
* divider's ratios
vvcmi vcmi vss {10/36*vdd}
vvocm vocm vss {20/36*vdd}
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
* bias mirrors only; the divider's outputs left open
xbias vdd vss ibias ncmi ncm vbp vbnr gaybo_bias
* cal = ota_rst = cmp_en = 0
xck vdd vss ph1 ph2 vss vss vss s1 s1b bhold p1e p2 p2b s4 s4b c1 c1b c2 c2b cmpclk
+ gaybo_clkgen
xsw vdd vss vinp vinn bp bn s1 s1b bhold wellp welln gaybo_switch_pair
xswell vdd wellp welln gaybo_switch_well
xota vdd vss tp tn outp outn cmfb fp fn vbp vbnr gaybo_ota
xcmfb vdd vss outp outn vocm vbnr cmfb c1 c1b c2 c2b gaybo_cmfb
* code 32, cal = 0
xdac vdd vss fp fn vbp vss vdd vss vss vss vss vss gaybo_trimdac
xhold vdd vss tp tn bp bn outp outn vcmi p1e p2 p2b s4 s4b gaybo_hold_network
* gaybo_th_core's wire loads
cbp bp vss 6f
cbn bn vss 6f
coutp outp vss 10f
coutn outn vss 10f
cvcmi vcmi vss 15f

* LOAD
clp outp 0 2p
cln outn 0 2p

* reltol 1e-5: the curve's nonlinear part is a few uV
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.tran 0.1n 3.8u 2.7u 0.05n
.control
save outp outn ph2 vdd p1e
run
let vo = v(outp) - v(outn)
let dvo = abs(deriv(vo))
meas tran slew_a max dvo from=3.651u to=3.697u
meas tran slew_b max dvo from=3.751u to=3.797u
meas tran vo_end find vo at=3.797u
let err = abs(vo - vo_end)
meas tran t1 when err=10m fall=last from=3.749u to=3.797u
meas tran t2 when err=0.1m fall=last from=3.749u to=3.797u
let dp1e = deriv(v(p1e))
meas tran p1e_fall min dp1e from=3.74u to=3.75u
let slew = 0.5*(slew_a + slew_b)/1e9
let tau = (t2 - t1)/ln(100)*1e9
let p1e_rate = -p1e_fall/1e9
echo "hold slew_v_ns = $&slew"
echo "hold tau_ns = $&tau"
echo "hold p1e_fall_v_ns = $&p1e_rate"
let hold = v(ph2)/v(vdd)
linearize vo hold
wrdata extract_hold_block.rec vo hold
.endc
.end
