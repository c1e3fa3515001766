extract_top_pedestal: held error of the top plates' charge step as S2 opens, with the pair driving B
* The hold network of gaybo_th (Cs, S2, S2x, S3; S4 held off) with the switch pair driving B from the levels
* through 200 ohm, on gaybo_clkgen's phases. An ideal amplifier per side (2 mS into 10 Mohm and
* the 2 pF load: 86 dB, 160 MHz) closes each flip-around loop in hold and holds T at vcmi, so
* the output is the input less T's charge step over Cs, whatever T's other capacitance and
* whatever the hold stage adds. After two periods of lead-in, the track from (k + 3) x 100 ns
* (k = 0 .. 12) takes inp at 0.6 + 0.05 k V and inn at 1.8 V less that; each output is read
* 97 ns into that period against its level (extract_top_pedestal.rec).
* Bench fixtures: ideal clock and level sources, vcmi and vocm from ideal sources at the
* divider's ratios, the ideal amplifiers.
.include bench/gaybo_stim.spice
.include spice/gaybo_th.spice

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
vcmi cmi 0 {10/36*vdd}
vocm ocm 0 {20/36*vdd}
vcal cal 0 0
xclk ph1 ph2 0 gaybo_clock
vlp lp 0 pwl(0 0.6
+ 398.5n 0.60 398.7n 0.65 498.5n 0.65 498.7n 0.70 598.5n 0.70 598.7n 0.75 698.5n 0.75 698.7n 0.80
+ 798.5n 0.80 798.7n 0.85 898.5n 0.85 898.7n 0.90 998.5n 0.90 998.7n 0.95 1098.5n 0.95 1098.7n 1.00
+ 1198.5n 1.00 1198.7n 1.05 1298.5n 1.05 1298.7n 1.10 1398.5n 1.10 1398.7n 1.15 1498.5n 1.15 1498.7n 1.20)
blnn ln 0 v = 1.8 - v(lp)

* DUT
rsp lp inp 200
rsn ln inn 200
xck vdd vss ph1 ph2 cal cal cal s1 s1b bhold p1e p2 p2b s4 s4b c1 c1b c2 c2b cmpclk gaybo_clkgen
x1 vdd vss inp inn bp bn s1 s1b bhold wellp welln gaybo_switch_pair
x2 vdd wellp welln gaybo_switch_well
xhold vdd vss tp tn bp bn outp outn cmi p1e p2 p2b vss vdd gaybo_hold_network
* ideal amplifiers
gap ocm outp cmi tp 2m
gan ocm outn cmi tn 2m
rap outp ocm 10meg
ran outn ocm 10meg
cap outp 0 2p
can outn 0 2p
* the top plates' DC path for the operating point (in hold every switch at T is open)
rtp tp cmi 1e12
rtn tn cmi 1e12
cbp bp vss 6f
cbn bn vss 6f

.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.tran 0.1n 1.7u 0 0.05n
.control
save v(outp) v(outn) v(lp) v(ln)
run
let ep = v(outp) - v(lp)
let en = v(outn) - v(ln)
linearize ep en
wrdata extract_top_pedestal.rec ep en
.endc
.end
