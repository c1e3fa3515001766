.subckt gaybo_trimdac vdd vss fp fn vbp cal t5 t4 t3 t2 t1 t0
* I(fp) - I(fn) = (2*(code - 32) - cal) * Iunit; current into fp raises outp - outn

* COMPLEMENTS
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

* CURRENT CELLS
* unit 2/4.85 on the tail's gate: ~0.52 uA, span 64 Iunit/gm1 ~ 24.6 mV, follows the pair's gm/Id
* Bit k is 2^k separate units: pfet_01v8's |Vth| falls ~40 mV from W 8 to W 2, so
* width-scaled cells step by 1.6, not 2.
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
* fixed unit into fn: code 32 is zero
xcf fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-LSB unit into fn while cal, else to vss
xcc dc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.85 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STEERING
* lvt, W with the bit's current: Vsg ~0.6 V leaves the cell >= 0.6 V at 1.7 V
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

* WIRE LOADS
* folding-node runs to the OTA: ~100 um
cwfp fp vss 10f
cwfn fn vss 10f
* cell drains: ~60 um for bit 5, ~30 um bit 4, ~15 um below
cwd5 d5 vss 6f
cwd4 d4 vss 3f
cwd3 d3 vss 1.5f
cwd2 d2 vss 1.5f
cwd1 d1 vss 1.5f
cwd0 d0 vss 1.5f
* gate line across 66 units: ~150 um
cwvbp vbp vss 15f
* code lines from the logic: ~100 um
cwt5 t5 vss 10f
cwt4 t4 vss 10f
cwt3 t3 vss 10f
cwt2 t2 vss 10f
cwt1 t1 vss 10f
cwt0 t0 vss 10f
cwcal cal vss 10f
.ends gaybo_trimdac
