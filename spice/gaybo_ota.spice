.subckt gaybo_ota vdd vss inp inn outp outn cmfb fp fn ibp ibn
* inp -> outp and inn -> outn invert (same-side folded outputs)

* PMOS BIAS DIODE
* 8/1: 10 uA unit at Vov ~0.2 V, the density of tail and top sources
xmpb  ibp  ibp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS BIAS DIODE
* 8.8/3: the sinks' density (a sink is 10 x this diode)
xmnb  ibn  ibn  snb  vss  sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.55 as=2.55 pd=18.18 ps=18.18
* Ten sink degeneration units in series: a sink carries 10 x the diode's current through one
* unit, so the diode drops the sinks' ~0.12 V too and the mirror ratio holds at every corner.
xrnb1 snb  rnb1 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb2 rnb1 rnb2 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb3 rnb2 rnb3 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb4 rnb3 rnb4 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb5 rnb4 rnb5 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb6 rnb5 rnb6 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb7 rnb6 rnb7 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb8 rnb7 rnb8 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb9 rnb8 rnb9 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb10 rnb9 vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1

* NMOS CASCODE BIAS
* 10 uA from vbp
xmpb2 vbnc ibp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1.2/3, 1/26 of the cascodes' density: folding nodes at 0.32 V (tt), 0.28 V (ss_cold)
* vbnc is not raised with the sinks' drop: the cascode would reach triode at vocm - 0.3 V, ss_hot.
xmnbc vbnc vbnc vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=3 ad=0.35 as=0.35 pd=2.98 ps=2.98

* PMOS CASCODE BIAS
* 10 uA from vbnr, degenerated as the ibn diode
xmnb2 vbpc ibn snb2 vss  sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.55 as=2.55 pd=18.18 ps=18.18
xrnc1 snb2 rnc1 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc2 rnc1 rnc2 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc3 rnc2 rnc3 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc4 rnc3 rnc4 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc5 rnc4 rnc5 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc6 rnc5 rnc6 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc7 rnc6 rnc7 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc8 rnc7 rnc8 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc9 rnc8 rnc9 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc10 rnc9 vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
* lvt 1.4/1, 1/15 of the cascodes' density: top sources keep Vsd ~0.3 V
xmpbc vbpc vbpc vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38

* TAIL
* 208/1: 26 units, 260 uA; Vsd ~0.45 V left at ss_cold
xmtail tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=208 l=1 ad=60.3 as=60.3 pd=416.6 ps=416.6

* INPUT PAIR
* lvt 220/1: 220 um2 for flicker, gm ~1.36 mS (gm/Id 11), ro sets half of A0
xm1p  fp  inp tail tail sky130_fd_pr__pfet_01v8_lvt w=220 l=1 ad=63.8 as=63.8 pd=440.6 ps=440.6
xm1n  fn  inn tail tail sky130_fd_pr__pfet_01v8_lvt w=220 l=1 ad=63.8 as=63.8 pd=440.6 ps=440.6

* FOLDING SINKS
* 88/3: 200 uA a side at Vdsat ~0.16 V; half on cmfb, half on vbnr
* The fixed half keeps the outputs off the rail whatever cmfb starts at, and halves the
* gate load that the SC CMFB must move at start-up.
xmsap fp  cmfb sap vss sky130_fd_pr__nfet_01v8 w=88 l=3 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmsbp fp  ibn sbp vss sky130_fd_pr__nfet_01v8 w=88 l=3 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmsan fn  cmfb san vss sky130_fd_pr__nfet_01v8 w=88 l=3 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmsbn fn  ibn sbn vss sky130_fd_pr__nfet_01v8 w=88 l=3 ad=25.5 as=25.5 pd=176.6 ps=176.6
* degeneration 1.2 kohm: gm*R ~1.35, sink noise current / 3.5
xrsap sap vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrsbp sbp vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrsan san vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrsbn sbn vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1

* NMOS CASCODES
* 73/1: 70 uA at Vdsat ~0.09 V; L 1 keeps the folding-node capacitance low
xmncp outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=73 l=1 ad=21.2 as=21.2 pd=146.6 ps=146.6
xmncn outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=73 l=1 ad=21.2 as=21.2 pd=146.6 ps=146.6

* PMOS CASCODES
* lvt 147/1: 70 uA at Vdsat ~0.125 V, vbpc ~0.85 V
xmpcp outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=147 l=1 ad=42.6 as=42.6 pd=294.6 ps=294.6
xmpcn outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=147 l=1 ad=42.6 as=42.6 pd=294.6 ps=294.6

* TOP SOURCES
* 56/1: 7 units, 70 uA; only what slew and the cascodes need, for noise
xmspp xp  ibp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.2 as=16.2 pd=112.6 ps=112.6
xmspn xn  ibp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.2 as=16.2 pd=112.6 ps=112.6

* WIRE LOADS
* ~0.1 fF/um of minimum metal with fringe
* folding nodes: ~100 um across pair, sinks, cascodes
cwfp fp vss 10f
cwfn fn vss 10f
* outputs inside the block: ~60 um
cwop outp vss 6f
cwon outn vss 6f
* tail: ~50 um
cwtail tail vss 5f
* cascode sources: ~40 um
cwxp xp vss 4f
cwxn xn vss 4f
* sink gates: ~80 um
cwcmfb cmfb vss 8f
cwibn ibn vss 8f
* bias lines: ~100 um
cwibp ibp vss 10f
cwvbnc vbnc vss 10f
cwvbpc vbpc vss 10f
.ends gaybo_ota
