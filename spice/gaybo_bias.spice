* gaybo_bias: bias block of the GAYBO track-and-hold. Takes the 10 uA reference and gives the
* OTA its two bias currents; makes vcmi and vocm from one poly divider.
* Ports, in order:
*   vdd    supply  1.7-1.9 V
*   vss    ground
*   ibias  in      10 uA reference, SUNK by this pin from a source at vdd (pin ~0.7 V)
*   vcmi   out     OTA input common mode, 10/36 vdd (0.50 V at 1.8 V), MIM-decoupled (S2 dumps)
*   vocm   out     output common mode for the SC CMFB, 20/36 vdd (1.0 V at 1.8 V), MIM-decoupled
*   ibp    out     SINKS 10 uA from the OTA's PMOS diode (pin ~vdd-0.8 V)
*   ibn    out     SOURCES 10 uA into the OTA's NMOS diode (pin ~0.5-0.8 V)
* Budget: all outputs within 1% of final within 2 us of power-up (vdd ramp 100 ns, ibias
* starting with it); divider <= 20 uA; total <= 100 uA (reference included).
* Mirrors are simple and long (L 2 um), not cascoded: every branch hangs off the external
* reference with no loop, so there is no zero-current state and no start-up circuit, and
* the Vds differences (<= 0.5 V) cost a few % of current at L 2 um (10.0-10.6 uA measured
* over the corners into the OTA-like diodes), which the OTA's bias does not notice. A wide-swing cascode would need its own bias branch closing a loop.
.subckt gaybo_bias vdd vss ibias vcmi vocm ibp ibn

* --- NMOS mirror from the reference (gate node = ibias)
* W/L 4/2: Vov ~0.2 V at 10 uA, gate ~0.7 V; L 2 for ro (mirror error ~1 %/0.3 V)
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ibp output: same device, 10 uA sunk from the OTA's PMOS diode (Vds ~1 V)
xmn1 ibp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA into the PMOS reference diode (Vds = vdd - Vsg ~1 V)
xmn2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- PMOS mirror (gate node vbp), lvt: a standard-Vt diode sat at Vsg ~1.4 V at ss_cold and
* left xmn2 0.3 V of Vds (ibn -4 %); lvt (|Vth| ~0.5 V) keeps both mirrors saturated at 1.7 V
* W/L 12/2: Vov ~0.25 V at 10 uA (kp' ~60 uA/V^2); L 2 as the NMOS side
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ibn output: 10 uA sourced into the OTA's NMOS diode (Vsd ~0.9-1.1 V)
xmp1 ibn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* --- common-mode divider: 36 equal res_high_po units (w 0.35, l 2.6: 325 ohm/sq body
* + ~0.68 kohm head = 3.33 kohm each), 16 top / 10 mid / 10 bottom:
* vocm = 20/36 vdd (0.944 V at 1.7 V), vcmi = 10/36 vdd = 0.50 V at 1.8 V. 120 kohm: 15 uA at 1.8 V,
* 18.5 uA at ff_hot (1.9 V, res low). Equal units so the ratios hold at every corner.
* vocm sits 1/18 vdd above mid-supply: the output's low side (vocm - 0.3 V) needs sink,
* degeneration and cascode (~0.45 V at ss_hot), the high side only the two PMOS devices; at
* vdd/2 the held value at ss_hot settled 2.4 mV short with an 80 ns tail (th_step 1.4 mV).
* top, 16 units: vdd -> vocm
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
* mid, 10 units: vocm -> vcmi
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
* bottom, 10 units: vcmi -> vss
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

* --- decoupling (cap_mim_m3_1, ~2 fF/um^2, 25x25 um = 1.27 pF each)
* vcmi: 4 x 1.27 = 5.1 pF to vss: S2, S2x dump ~10 fC a cycle -> ~2 mV step; Thevenin 24 kohm
* gives tau 0.12 us, 1 % in ~0.6 us of the 2 us start-up budget
xcc1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xcc2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xcc3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xcc4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
* vocm: 1.27 pF to vdd and 1.27 pF to vss: holds the CMFB's refresh charge and follows
* 20/36 vdd through supply steps and the power-up ramp (tau 30 kohm x 2.5 pF = 75 ns)
xco1 vocm vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xco2 vocm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
.ends gaybo_bias
