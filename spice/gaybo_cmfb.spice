.subckt gaybo_cmfb vdd vss outp outn vocm vbnr cmfb c1 c1b c2 c2b

* SENSE CAPS
* 8.7 x 8.7 um MIM, ~0.15 pF: with Cr, 0.3 pF a side in track
xcsp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcsn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
* REFRESH CAPS
* ~0.15 pF: the stored error halves each cycle, railed start-up recovers in ~8 cycles
xcrp ap bp sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcrn an bn sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* TRACK: CR ACROSS CS
* Charge sharing and injection land in track, while S4 shorts the outputs.
* lvt gates, minimum: a standard-Vt pair is off at 0.55-1.25 V at ss_cold
xn1p ap   c1  outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1p ap   c1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2p bp   c1  cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2p bp   c1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1n an   c1  outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1n an   c1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2n bn   c1  cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2n bn   c1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* HOLD: CR TO VOCM - VBNR
xn3p ap   c2  vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3p ap   c2b vocm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4p bp   c2  vbnr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4p bp   c2b vbnr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3n an   c2  vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3n an   c2b vocm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4n bn   c2  vbnr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4n bn   c2b vbnr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* WIRE LOADS
* refresh cap plates: ~30 um
cwap ap vss 3f
cwan an vss 3f
cwbp bp vss 3f
cwbn bn vss 3f
* cmfb to the OTA's sinks: ~100 um
cwcmfb cmfb vss 10f
.ends gaybo_cmfb
