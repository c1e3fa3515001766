.subckt gaybo_bias vdd vss ibias vcmi vocm ibp ibn
* Every branch hangs off the external reference with no loop, so there is no zero-current
* state and no start-up circuit.

* NMOS MIRROR
* 4/2: Vov ~0.2 V at 10 uA; L 2, ~1 % per 0.3 V of Vds
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA from the OTA's PMOS diode
xmn1 ibp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA into the PMOS diode
xmn2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS MIRROR
* lvt 12/2: Vov ~0.25 V; lvt keeps xmn2 saturated at ss_cold
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 10 uA into the OTA's NMOS diode
xmp1 ibn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* COMMON-MODE DIVIDER
* 36 equal units of 3.33 kohm: 15 uA at 1.8 V, ratios hold at every corner
* vocm sits at 20/36 vdd, not vdd/2: the output's low side needs sink, degeneration and
* cascode (~0.45 V at ss_hot), the high side only two PMOS devices.
* top, 16 units
xrtu1 vdd rt1 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu4 rt3 rt4 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu5 rt4 rt5 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu6 rt5 rt6 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu7 rt6 rt7 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu8 rt7 rt8 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu9 rt8 rt9 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu10 rt9 rt10 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu11 rt10 rt11 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu12 rt11 rt12 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu13 rt12 rt13 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu14 rt13 rt14 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu15 rt14 rt15 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrtu16 rt15 vocm vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
* middle, 10 units
xrmu9 vocm rm9 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrmu10 rm9 rm10 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrmu1 rm10 rm1 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrmu2 rm1 rm2 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrmu3 rm2 rm3 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrmu4 rm3 rm4 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrmu5 rm4 rm5 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrmu6 rm5 rm6 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrmu7 rm6 rm7 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrmu8 rm7 vcmi vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
* bottom, 10 units
xrbu1 vcmi rb1 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrbu2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrbu3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrbu4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrbu5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrbu6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrbu7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrbu8 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrbu9 rb8 rb9 vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1
xrbu10 rb9 vss vss sky130_fd_pr__res_high_po w=0.35 l=2.6 mult=1

* DECOUPLING
* vcmi: 4 x 1.27 pF, ~2 mV per 10 fC from S2, tau 0.12 us
xcc1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xcc2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xcc3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xcc4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
* vocm: 1.27 pF to each rail, follows 20/36 vdd through supply steps, tau 75 ns
xco1 vocm vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xco2 vocm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1

* WIRE LOADS
* vcmi and vocm to the hold stage and CMFB: ~200 um
cwvcmi vcmi vss 20f
cwvocm vocm vss 20f
* bias currents to the OTA: ~150 um
cwibp ibp vss 15f
cwibn ibn vss 15f
* reference pin: ~100 um
cwibias ibias vss 10f
.ends gaybo_bias
