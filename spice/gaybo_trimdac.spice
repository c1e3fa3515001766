* gaybo_trimdac: 6-bit binary-weighted PMOS current trim DAC on the OTA's folding nodes.
* Each cell steers its current to fp (bit = 1) or fn (bit = 0), so the sum into the two nodes
* is constant and the output common mode is unmoved; a fixed unit into fn makes code 32 exactly
* zero; one more unit into fn while cal = 1 (half an LSB) centres the search's residual.
*   differential current I(fp) - I(fn) = (2*(code - 32) - cal) * Iunit
* Sign: current into fp raises v(outp) - v(outn) of the open-loop OTA, so a higher code
* raises it and the cal unit lowers it.
* Ports, in order:
*   vdd      supply  1.7 .. 1.9 V
*   vss      supply  0 V
*   fp       out     OTA folding node of outp (~0.33 V)
*   fn       out     OTA folding node of outn (~0.33 V)
*   vbp      in      gate of the OTA's tail/top sources (its 10 uA diode: W/L 8/1 at vdd)
*   cal      in      rail logic: 1 = calibrating, adds the half-LSB unit to fn (0: dumped to vss)
*   t5 .. t0 in      rail logic, offset-binary code, t5 the MSB
* Budget (every corner): span +/-21..26 mV input-referred (limit 20, smaller side),
* DNL <= 0.25 LSB, monotonic, <= 40 uA.
* Sizing: span = 64 * Iunit / gm1 with gm1 ~1.36 mS at tt -> Iunit ~0.52 uA for ~24.6 mV.
* Iunit tracks the OTA's tail current (same gate, same supply), so the span follows
* Itail/gm1 = 1/(gm/Id) of the input pair over the corners. 65 units ~34 uA in all.
* Cells: one unit W/L 2/4.85 (~1/19 of the 8/1 diode's W/L -> ~0.52 uA at the diode's Vov;
* L 4.85, not 5.5, since the OTA's tail went from 22 to 26 diode units and gm1 rose with it:
* span 21.1 mV at ss_cold, 27.6 mV at ff_hot, trim_span),
* bit k made of 2^k identical units so the binary ratios hold by construction.
* Steering: PMOS lvt pairs working as cascodes (gates at 0 or vdd; the "on" device's source
* sits ~0.6 V above the ~0.3 V folding node, leaving > 0.7 V to the cell).
.subckt gaybo_trimdac vdd vss fp fn vbp cal t5 t4 t3 t2 t1 t0

* --- complements (minimum inverters, no static current)
xi5n t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5p t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xicn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xicp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* --- current cells: identical units W/L 2/4.85 at gate vbp, bit k = 2^k separate units
* (pfet_01v8's |Vth| falls ~40 mV from W 8 to W 2: width-scaled cells gave a step ratio of 1.6,
* not 2; separate units also give each unit its own mismatch draw)
* bit 5: 32 unit(s) into d5
xc5_0 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_1 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_2 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_3 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_4 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_5 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_6 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_7 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_8 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_9 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_10 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_11 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_12 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_13 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_14 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_15 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_16 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_17 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_18 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_19 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_20 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_21 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_22 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_23 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_24 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_25 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_26 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_27 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_28 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_29 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_30 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5_31 d5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 4: 16 unit(s) into d4
xc4_0 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_1 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_2 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_3 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_4 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_5 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_6 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_7 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_8 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_9 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_10 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_11 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_12 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_13 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_14 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4_15 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 3: 8 unit(s) into d3
xc3_0 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_1 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_2 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_3 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_4 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_5 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_6 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_7 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2: 4 unit(s) into d2
xc2_0 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2_1 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2_2 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2_3 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1: 2 unit(s) into d1
xc1_0 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1_1 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 0: 1 unit(s) into d0
xc0_0 d0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed unit: always into fn, so code 32 gives 32 units each side
xcf fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cal unit: into fn while cal = 1, else to vss
xcc dc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- steering pairs: to fp when tk = 1 (gate tkb low), to fn when tk = 0
* lvt W/L 8/0.35 for bit 5 (16 uA), 4/0.35 bit 4, 2/0.35 bit 3, 1/0.35 below: Vsg ~0.6 V, so
* the cell keeps >= 0.6 V at 1.7 V (standard-Vt switches need ~1.3 V and crush the cells)
xs5p fp t5b d5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5n fn t5  d5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4p fp t4b d4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4n fn t4  d4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3p fp t3b d3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n fn t3  d3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p fp t2b d2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n fn t2  d2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p fp t1b d1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n fn t1  d1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0p fp t0b d0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0n fn t0  d0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscn fn  calb dc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscd vss cal  dc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gaybo_trimdac
