* gaybo_ota: fully differential folded-cascode OTA, PMOS lvt input pair, NMOS folding sinks
* under CMFB control, low-Vdsat cascodes with wide-swing biases. The hold amplifier of GAYBO
* (flip-around, beta ~0.77 with this pair's ~0.6 pF) and, open loop with inputs shorted, the
* integrator of the trim search.
* Ports, in order:
*   vdd   supply  1.7 .. 1.9 V
*   vss   supply  0 V
*   inp   in      input gate; vcmi 0.45 .. 0.55 V. inp -> outp is INVERTING (flip-around:
*                 Cs+ from inp to outp closes the loop, as architecture.md draws it)
*   inn   in      input gate; inn -> outn inverting
*   outp  out     vocm +/- 0.3 V at full scale (+/- 0.6 V differential); 2 pF + ~1 pF per side
*   outn  out     as outp
*   cmfb  in      gate of the NMOS folding sinks (from gaybo_cmfb); ~vbnr at balance
*   fp    io      folding node of outp (drain of the inp device); current into fp raises outp
*   fn    io      folding node of outn (drain of the inn device)
*   ibp   io      bias block sinks 10 uA from this pin (PMOS diode here); its voltage (vbp at
*                 the top) is the gate of the PMOS tail and top sources, mirrored by the DAC
*   ibn   io      bias block sources 10 uA into this pin (NMOS diode here); its voltage (vbnr
*                 at the top) is the sinks' nominal gate, the CMFB's reference level
* Budget (every corner): A0 >= 70 dB, >= 60 dB at +/-0.6 V diff; GBW >= 60 MHz into 2.5 pF;
* slew >= 40 V/us; PM >= 60 deg; output vocm +/- 0.35 V at 1.7 V; <= 0.5 mA; hold noise
* <= 150 uV at 85 C (th_noise: whole circuit <= 165 uV with 64..73 uV of sampled kT/C).
* Noise plan: in closed loop the OTA's thermal noise is kT/(beta*CLeff) times the excess
* 1 + (noise conductance of sinks, top sources, cascodes) / (that of the pair): the pair's gm
* cancels. So the current the pair does not need is taken out of the cascode branch (top
* sources 70 uA, not 110), the NMOS sinks (the noisiest devices: sky130 nfet channel noise
* ~2.5x the pfet's per mS) are degenerated with res_high_po, and the cascodes are kept short
* (their noise reaches the output through the capacitance at their sources, ~kT*gamma*C/CL^2).
* Currents (design; ~0.9x of it at tt from channel-length modulation in the mirrors): tail
* 260 uA (130 uA a side), top sources 70 uA each, sinks 200 uA a side at balance (+ ~17 uA
* each from the trim DAC), bias branches 4 x 10 uA: ~0.41 mA from vdd at tt (ota_ac).
* gm1 ~1.36 mS per device at tt: GBW = gm1/(2 pi 2.5 pF) ~ 69 MHz at tt, 62 MHz at ff_hot
* (ota_ac). Slew: a side whose cascode cuts off is charged by its top source alone (70 uA:
* ~28 V/us single-ended into 2.5 pF); the differential step of ota_cmfb_tran slews at
* ~110..150 V/us and th_step settles to 0.007 mV at 40 ns.
* A0 = gm1 * (Rup || Rdown): Rdown = (gm/gds of the NMOS cascode) x (degenerated sink ro || ro
* pair); 71..72 dB over the corners.
.subckt gaybo_ota vdd vss inp inn outp outn cmfb fp fn ibp ibn

* --- bias: PMOS diode at ibp sets its voltage (vbp at the top) (10 uA at the same L and density as tail and sources)
xmpb  ibp  ibp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W/L 8/1: unit 10 uA, Vov ~0.2 V; tail x26, top sources x7 share L and density
* --- bias: NMOS diode at ibn sets its voltage (vbnr at the top) (10 uA at the sinks' density: a sink 88 = 10 x 8.8)
xmnb  ibn  ibn  snb  vss  sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.55 as=2.55 pd=18.18 ps=18.18
* source degeneration as the sinks': 10 units in series (a sink device is 10 x this diode's W
* and carries 10 x 10 uA through one unit), so 10 uA drops the sinks' ~0.12 V here too, and
* the ratio holds at every corner (same unit resistor)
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
* --- wide-swing NMOS cascode bias: 10 uA mirrored from vbp into a weak diode
xmpb2 vbnc ibp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnbc vbnc vbnc vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=3 ad=0.35 as=0.35 pd=2.98 ps=2.98
* W/L 1.2/3: 1/26 of the cascodes' density (73/1 per 70 uA) -> vbnc = Vgs(casc) + ~0.3 V:
* the folding nodes sit at 0.32 V (tt), 0.28 V (ss_cold), i.e. the sinks' 0.12 V drop plus
* their Vdsat plus a small margin (a degenerated sink needs little: its ro is multiplied by
* 1 + gm*R). vbnc was not raised with the drop: that put the NMOS cascode in triode at
* vocm - 0.3 V, 1.7 V, ss_hot (a_p06 58 dB); with 70 uA its Vdsat is 0.09 V and it keeps
* ~0.05 V there (a_p06 63 dB)
* --- wide-swing PMOS cascode bias: 10 uA mirrored from vbnr out of a weak PMOS diode
xmnb2 vbpc ibn snb2 vss  sky130_fd_pr__nfet_01v8 w=8.8 l=3 ad=2.55 as=2.55 pd=18.18 ps=18.18
* degenerated as the ibn diode (10 units in series), so it mirrors 10 uA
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
xmpbc vbpc vbpc vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
* lvt like the cascodes (a standard-Vt gate would need vbpc ~0.1 V at 1.7 V, ss: xmnb2 in triode)
* W/L 1.4/1: 1/15 of the PMOS cascodes' density (147/1 per 70 uA) -> top sources keep ~0.3 V
* (Vsd 0.31 V at tt, 0.26 V at ss_cold, over a Vdsat of 0.17 / 0.15 V)

* --- input pair: pfet_01v8_lvt, 220 um^2 each (>= 20 for flicker), bulk to the common source (no body effect)
xmtail tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=208 l=1 ad=60.3 as=60.3 pd=416.6 ps=416.6
* W/L 208/1: 26 x the ibp diode -> 260 uA (238 uA at tt); more of the current in the pair
* raises GBW at the hot corners (62..64 MHz); Vsd ~0.45 V left at 1.7 V, ss_cold
xm1p  fp  inp tail tail sky130_fd_pr__pfet_01v8_lvt w=220 l=1 ad=63.8 as=63.8 pd=440.6 ps=440.6
xm1n  fn  inn tail tail sky130_fd_pr__pfet_01v8_lvt w=220 l=1 ad=63.8 as=63.8 pd=440.6 ps=440.6
* W/L 220/1 (220 um^2, flicker): 120 uA in moderate inversion, gm ~1.36 mS (gm/Id 11); L 1:
* the lvt ro (1/gds ~50 k) loads the folding node beside the sink, so it sets A0;
* Cgs ~0.6 pF -> beta ~0.75 with the top-plate parasitic. A 110/0.5 pair (beta up, less
* drain capacitance) bought only 2 uV of hold noise for 3 dB of A0: kept at 220/1

* --- NMOS folding sinks: half under CMFB control (cmfb), half fixed at vbnr. The half split
* halves the gate load on cmfb (~3 pF, so the SC CMFB pulls a railed start-up back in < 2 us)
* and keeps the outputs off the rail whatever cmfb starts at.
xmsap fp  cmfb sap vss sky130_fd_pr__nfet_01v8 w=88 l=3 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmsbp fp  ibn sbp vss sky130_fd_pr__nfet_01v8 w=88 l=3 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmsan fn  cmfb san vss sky130_fd_pr__nfet_01v8 w=88 l=3 ad=25.5 as=25.5 pd=176.6 ps=176.6
xmsbn fn  ibn sbn vss sky130_fd_pr__nfet_01v8 w=88 l=3 ad=25.5 as=25.5 pd=176.6 ps=176.6
* source degeneration, res_high_po W/L 1.41/4 (1.2 kohm at tt, 1.07..1.32 k over the corners:
* 0.12 V at 100 uA): undegenerated, the sinks set the hold noise (4 x 78 uV of 199 uV; NMOS
* channel noise ~2.5x the pair's per device at 2 x its gm). With gm*R ~1.35 (gm 1.12 mS) a
* sink's noise current falls to 4kT*gamma*gm/(1+gm*R)^2 + 4kT/R*(gm*R/(1+gm*R))^2, ~1/3.5 of
* it, and its output resistance rises by 1 + gm*R
xrsap sap vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrsbp sbp vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrsan san vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
xrsbn sbn vss vss sky130_fd_pr__res_high_po w=1.41 l=4 mult=1
* W/L 2 x 88/3: 200 uA a side (pair 130 + cascode 70) at Vdsat ~0.16 V (tt), 0.125 V
* (ss_cold); L 3 for ro (the folding node's resistance sets half of A0); density = the ibn
* diode's (88 = 10 x 8.8)
* --- NMOS cascodes
xmncp outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=73 l=1 ad=21.2 as=21.2 pd=146.6 ps=146.6
xmncn outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=73 l=1 ad=21.2 as=21.2 pd=146.6 ps=146.6
* W/L 73/1: 70 uA at Vdsat ~0.09 V (swing to vocm - 0.35 at 1.7 V), gm ~1.14 mS, gm/gds
* ~170. L 1, not 1.5: its own Cgs was most of the folding node's capacitance, through which
* its noise reaches the output (2 x 41 uV of 147 uV at 110/1.5); the folding-node pole rises
* with it (PM 69..74 deg)
* --- PMOS cascodes
xmpcp outp vbpc xp vdd sky130_fd_pr__pfet_01v8_lvt w=147 l=1 ad=42.6 as=42.6 pd=294.6 ps=294.6
xmpcn outn vbpc xn vdd sky130_fd_pr__pfet_01v8_lvt w=147 l=1 ad=42.6 as=42.6 pd=294.6 ps=294.6
* lvt W/L 147/1: 70 uA at Vdsat ~0.125 V (swing to vocm + 0.35 at 1.7 V); lvt so that vbpc
* sits ~0.85 V, clear of the NMOS that sinks its bias; L 1 (gm/gds ~65) for less capacitance
* at xp, through which its noise reaches the output
* --- PMOS top sources
xmspp xp  ibp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.2 as=16.2 pd=112.6 ps=112.6
xmspn xn  ibp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.2 as=16.2 pd=112.6 ps=112.6
* W/L 56/1: 7 x the ibp diode -> 70 uA each (63 uA at tt): the cascode branch carries only
* what slewing and the cascodes' gm need, so the top sources' and sinks' noise shrinks
* beside the pair's
.ends gaybo_ota
