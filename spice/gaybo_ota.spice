.subckt gaybo_ota vdd vss inp inn outp outn cmfb fp fn ibp ibn
* typed out by spice/gaybo_units.py
* inp -> outp and inn -> outn invert (same-side folded outputs)
* Each PMOS source is a count of the ibp diode, each fixed NMOS sink a count of the ibn diode.

* PMOS BIAS DIODE
* tail unit 8/1: 10 uA at Vov ~0.2 V
xmpb ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS BIAS DIODE
* sink unit 8.8/3
xmnb ibn ibn snb vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
* 11 sink degeneration resistors in series: a fixed sink carries 11 x the diode's current
* through one, so the diode drops the sinks' ~0.13 V too and the ratio holds at every corner.
xrnb1 snb rnb1 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb2 rnb1 rnb2 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb3 rnb2 rnb3 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb4 rnb3 rnb4 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb5 rnb4 rnb5 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb6 rnb5 rnb6 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb7 rnb6 rnb7 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb8 rnb7 rnb8 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb9 rnb8 rnb9 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb10 rnb9 rnb10 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnb11 rnb10 vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1

* NMOS CASCODE BIAS
* one tail unit, 10 uA
xmpb2 vbnc ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.9/3: folding nodes 0.32-0.46 V, sinks >= 65 mV out of triode; the cascodes
* keep >= 70 mV at vocm - 0.3 V (1.7 V, ss_hot). Higher, the cascodes reach triode there.
xmnbc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.261 as=0.261 pd=2.38 ps=2.38

* PMOS CASCODE BIAS
* one sink unit, 10 uA, degenerated as the ibn diode
xmnb2 vbpc ibn snb2 vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xrnc1 snb2 rnc1 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc2 rnc1 rnc2 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc3 rnc2 rnc3 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc4 rnc3 rnc4 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc5 rnc4 rnc5 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc6 rnc5 rnc6 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc7 rnc6 rnc7 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc8 rnc7 rnc8 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc9 rnc8 rnc9 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc10 rnc9 rnc10 vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrnc11 rnc10 vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
* lvt 1.8/1: top sources at Vsd 0.23-0.32 V, >= 70 mV over Vdsat; the cascodes
* stay out of triode at vocm + 0.3 V (1.7 V, 85 C). Narrower, they reach triode there.
xmpbc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* TAIL
* 26 units, 260 uA; Vsd >= 0.42 V at ss_cold
xmt_0 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_1 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_2 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_3 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_4 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_5 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_6 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_7 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_8 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_9 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_10 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_11 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_12 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_13 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_14 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_15 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_16 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_17 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_18 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_19 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_20 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_21 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_22 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_23 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_24 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_25 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* lvt 22 x 10/1 a side: 220 um2 for flicker, gm ~1.44 mS (gm/Id 11)
xm1p_0 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_1 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_2 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_3 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_4 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_5 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_6 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_7 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_8 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_9 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_10 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_11 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_12 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_13 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_14 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_15 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_16 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_17 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_18 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_19 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_20 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1p_21 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_0 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_1 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_2 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_3 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_4 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_5 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_6 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_7 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_8 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_9 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_10 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_11 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_12 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_13 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_14 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_15 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_16 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_17 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_18 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_19 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_20 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1n_21 fn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FOLDING SINKS
* fixed half 11 units on ibn (110 uA), CMFB half 10 units on cmfb: at cmfb = vbnr the
* two carry the pair, top source and trim DAC currents, so the output CM needs no offset
* from the CMFB. The fixed half keeps the outputs off the rail whatever cmfb starts at, and
* halves the gate load that the SC CMFB must move at start-up.
xmsap_0 fp cmfb sap vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsap_1 fp cmfb sap vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsap_2 fp cmfb sap vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsap_3 fp cmfb sap vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsap_4 fp cmfb sap vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsap_5 fp cmfb sap vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsap_6 fp cmfb sap vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsap_7 fp cmfb sap vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsap_8 fp cmfb sap vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsap_9 fp cmfb sap vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbp_0 fp ibn sbp vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbp_1 fp ibn sbp vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbp_2 fp ibn sbp vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbp_3 fp ibn sbp vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbp_4 fp ibn sbp vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbp_5 fp ibn sbp vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbp_6 fp ibn sbp vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbp_7 fp ibn sbp vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbp_8 fp ibn sbp vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbp_9 fp ibn sbp vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbp_10 fp ibn sbp vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsan_0 fn cmfb san vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsan_1 fn cmfb san vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsan_2 fn cmfb san vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsan_3 fn cmfb san vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsan_4 fn cmfb san vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsan_5 fn cmfb san vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsan_6 fn cmfb san vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsan_7 fn cmfb san vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsan_8 fn cmfb san vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsan_9 fn cmfb san vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbn_0 fn ibn sbn vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbn_1 fn ibn sbn vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbn_2 fn ibn sbn vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbn_3 fn ibn sbn vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbn_4 fn ibn sbn vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbn_5 fn ibn sbn vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbn_6 fn ibn sbn vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbn_7 fn ibn sbn vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbn_8 fn ibn sbn vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbn_9 fn ibn sbn vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
xmsbn_10 fn ibn sbn vss sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.552 as=2.552 pd=18.18 ps=18.18
* degeneration 1.2 kohm: gm*R ~1.5, sink noise current / 2.5
xrsap sap vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrsbp sbp vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrsan san vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrsbn sbn vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1

* NMOS CASCODES
* 10 x 7.3/1: 67 uA at Vdsat ~0.1 V; L 1 keeps the folding-node capacitance low
xmncp_0 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncp_1 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncp_2 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncp_3 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncp_4 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncp_5 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncp_6 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncp_7 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncp_8 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncp_9 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncn_0 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncn_1 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncn_2 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncn_3 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncn_4 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncn_5 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncn_6 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncn_7 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncn_8 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
xmncn_9 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18

* PMOS CASCODES
* lvt 35 x 7/1: Vdsat 0.08-0.14 V, so the output reaches vocm + 0.3 V in saturation
xmpcp_0 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_1 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_2 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_3 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_4 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_5 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_6 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_7 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_8 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_9 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_10 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_11 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_12 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_13 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_14 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_15 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_16 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_17 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_18 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_19 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_20 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_21 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_22 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_23 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_24 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_25 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_26 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_27 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_28 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_29 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_30 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_31 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_32 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_33 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcp_34 outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_0 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_1 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_2 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_3 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_4 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_5 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_6 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_7 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_8 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_9 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_10 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_11 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_12 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_13 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_14 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_15 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_16 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_17 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_18 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_19 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_20 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_21 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_22 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_23 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_24 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_25 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_26 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_27 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_28 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_29 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_30 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_31 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_32 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_33 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpcn_34 outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* TOP SOURCES
* 7 tail units a side, 70 uA: only what slew and the cascodes need, for noise
xmspp_0 xp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspp_1 xp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspp_2 xp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspp_3 xp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspp_4 xp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspp_5 xp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspp_6 xp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspn_0 xn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspn_1 xn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspn_2 xn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspn_3 xn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspn_4 xn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspn_5 xn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmspn_6 xn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
* ~0.1 fF/um of minimum metal with fringe
* folding nodes: ~120 um across pair, sinks, cascodes
cwfp fp vss 12f
cwfn fn vss 12f
* outputs inside the block: ~80 um
cwop outp vss 8f
cwon outn vss 8f
* tail: ~50 um
cwtail tail vss 5f
* cascode sources: ~60 um
cwxp xp vss 6f
cwxn xn vss 6f
* sink gates: ~80 um
cwcmfb cmfb vss 8f
cwibn ibn vss 8f
* bias lines: ~100 um
cwibp ibp vss 10f
cwvbnc vbnc vss 10f
cwvbpc vbpc vss 10f
.ends gaybo_ota
