* gaybo_cmfb: switched-capacitor common-mode feedback for gaybo_ota.
* Sense caps Cs from outp and outn to cmfb hold (output CM - cmfb) = (vocm - vbnr); refresh caps
* Cr are charged to vocm (top) and vbnr (bottom) in c2 (hold) and put across Cs in c1 (track),
* so the charge sharing and switch injection land in track, while the outputs are shorted,
* and the hold phase sees only Cs. In steady state cmfb = vbnr + (output CM - vocm).
* No DC path to cmfb: DC, AC and noise benches close the CM loop with a fixture of their own.
* Ports, in order:
*   vdd   supply  1.7 .. 1.9 V
*   vss   supply  0 V
*   outp  in      OTA output, vocm +/- 0.35 V
*   outn  in      OTA output
*   vocm  in      output common-mode reference, 20/36 vdd (bias block)
*   vbnr  in      nominal gate of the OTA's NMOS sinks (OTA's ibn diode)
*   cmfb  out     gate of the OTA's NMOS sinks (~6 pF of gate)
*   c1    in      rail clock, ph1 (track); c1b its complement
*   c1b   in
*   c2    in      rail clock, ph2 (hold); c2b its complement
*   c2b   in
* Budget: output CM within 20 mV of vocm; settles < 2 us from power-up; <= 0.3 pF load per side.
* Sizing: Cs 0.15 pF + Cr 0.15 pF = 0.3 pF per side in track, 0.15 pF in hold. With the CM
* loop closed the stored error halves each cycle (Cs/(Cs + Cr)); from a railed start (cmfb at
* 0 V, outputs at vdd) each cycle moves cmfb by 2 Cr/(2 Cs + 2 Cr + 3 pF of sink gate) ~8 % of
* the error, so cmfb reaches the sinks' level in ~8 cycles, and 20 cycles = 2 us end < 1 mV.
* Switches: lvt transmission gates, minimum size: the nodes sit at 0.55 .. 1.25 V, where a
* standard-Vt gate pair does not conduct at ss_cold (design review, finding 1); Ron of a few
* kohm is plenty for 0.1 pF in 49 ns; small devices keep the injected charge small.
.subckt gaybo_cmfb vdd vss outp outn vocm vbnr cmfb c1 c1b c2 c2b

* --- sense caps (MIM 8.7 x 8.7 um: ~0.15 pF)
xcsp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcsn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
* --- refresh caps (MIM 8.7 x 8.7 um: ~0.15 pF), top ap/an, bottom bp/bn
xcrp ap bp sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcrn an bn sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* --- c1 (track): Cr across Cs. TG: nfet_01v8_lvt 0.42/0.15 + pfet_01v8_lvt 0.84/0.35
xn1p ap   c1  outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1p ap   c1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2p bp   c1  cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2p bp   c1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1n an   c1  outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1n an   c1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2n bn   c1  cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2n bn   c1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* --- c2 (hold): Cr charged to vocm - vbnr
xn3p ap   c2  vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3p ap   c2b vocm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4p bp   c2  vbnr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4p bp   c2b vbnr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3n an   c2  vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3n an   c2b vocm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4n bn   c2  vbnr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4n bn   c2b vbnr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends gaybo_cmfb
