* gaybo_clkgen: clock generator of the GAYBO track-and-hold. Static CMOS gates only (inverters,
* NAND2, AOI21) and two poly-MIM RC delays.
* Ports, in order (all rail levels, 0 / vdd):
*   vdd, vss  supply 1.7-1.9 V, ground
*   ph1      in   track phase, high 0..48 ns of each 100 ns (bench clock, 200 ps edges)
*   ph2      in   hold phase, high 49..98 ns
*   cal      in   FSM: calibration (S1, S3 open; S2, S2x closed)
*   ota_rst  in   FSM: S4 closed for a trial's first cycle
*   cmp_en   in   FSM: comparator fires in this cycle's ph2
*   s1, s1b  out  ph1 AND NOT cal, and complement: bootstrapped switch clock (~50 fF each);
*                 falling edge of s1 0.3-0.5 ns after p1e's, rising edge not delayed
*   bhold    out  1 while S1 is off: rises >= 1 ns after s1 falls, falls before s1 rises,
*                 1 through cal (body of S1 to vss) (~50 fF)
*   p1e      out  ph1 OR cal: S2, S2x gates (3 x nfet W 4 um, ~40 fF); its falling edge is the
*                 sampling instant: two gates from ph1 (inverter, NAND2), nothing else on its path
*   p2, p2b  out  ph2 AND NOT cal, and complement: S3 gates (2 x lvt n 10 / p 20 um: 40 / 140 fF)
*   s4, s4b  out  (ph1 AND NOT cal) OR ota_rst, and complement: S4 gates (n 5 / p 10 um: 20 / 40 fF)
*   c1, c1b  out  ph1 buffered, and complement: SC CMFB (~100 fF each)
*   c2, c2b  out  ph2 buffered, and complement: SC CMFB (~100 fF each)
*   cmpclk   out  ph2 AND cmp_en: comparator clock (~20 fF)
* Budget: <= 50 uA at 10 MHz with the loads above (~0.9 pF switched: CV f = 16 uA, the rest
* is the gates themselves; 20 uA measured at tt). Complements come one inverter after their
* true outputs (50-160 ps).
* Device sizes: n W / p W at L 0.15, p = 2 n for equal edges; big output stages sized for
* ~0.2 ns edges into their loads (Ron ~1.5 kohm x 50 fF x 2.2 ~ 0.15 ns at n 1.5 um).

* ---- gate library of this block (L 0.15 um, minimum; junction areas W x 0.29 um)
.subckt gaybo_clkgen_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gaybo_clkgen_inv
* y = NOT(a AND b); a at the output side of the series nfets
.subckt gaybo_clkgen_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gaybo_clkgen_nand2
* y = NOT((a1 AND a2) OR b); a1 at the output side of the series nfets, b's nfet half width
.subckt gaybo_clkgen_aoi21 a1 a2 b y vdd vss wn=0.84 wp=1.68
xna1 y a1 m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 m a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58}
xpa1 k a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 k a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b k vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gaybo_clkgen_aoi21
* y = NOT(((a1 AND a2) OR b) AND c); c's nfet at the vss side, c's pfet across the output
.subckt gaybo_clkgen_aoai211 a1 a2 b c y vdd vss wn=0.84 wp=1.68 wnc=1.68 wpc=1.68
xna1 y a1 m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 m a2 n vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b n vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58}
xnc n c vss vss sky130_fd_pr__nfet_01v8 w={wnc} l=0.15 ad={wnc*0.29} as={wnc*0.29} pd={2*wnc+0.58} ps={2*wnc+0.58}
xpa1 k a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 k a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b k vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={wpc*0.29} as={wpc*0.29} pd={2*wpc+0.58} ps={2*wpc+0.58}
.ends gaybo_clkgen_aoai211
* y = NOT((a1 AND a2 AND a3) OR (b1 AND b2) OR c)
.subckt gaybo_clkgen_aoi321 a1 a2 a3 b1 b2 c y vdd vss wn=0.84 wp=1.68
xna1 y a1 ma vss sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={wn*0.435} as={wn*0.435} pd={3*wn+0.58} ps={3*wn+0.58}
xna2 ma a2 mb vss sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={wn*0.435} as={wn*0.435} pd={3*wn+0.58} ps={3*wn+0.58}
xna3 mb a3 vss vss sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={wn*0.435} as={wn*0.435} pd={3*wn+0.58} ps={3*wn+0.58}
xnb1 y b1 mc vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb2 mc b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58}
xpa1 ka a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 ka a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpa3 ka a3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb1 kb b1 ka vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb2 kb b2 ka vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c kb vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gaybo_clkgen_aoi321
* y = NOT(a AND b AND c)
.subckt gaybo_clkgen_nand3 a b c y vdd vss wn=1.26 wp=0.84
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gaybo_clkgen_nand3

.subckt gaybo_clkgen vdd vss ph1 ph2 cal ota_rst cmp_en s1 s1b bhold p1e p2 p2b s4 s4b c1 c1b c2 c2b cmpclk

* --- cal complement (n 1 / p 0.84: a slow rise keeps bhold's kick at cal exit small)
xcalb cal calb vdd vss gaybo_clkgen_inv wn=1 wp=0.84

* --- ph1b: ph1 inverted, strong rise (p 6: the sampling edge), slow fall (n 0.42): a fast
* fall kicked s1 ~80 mV below vss through the AOI's series nfet (1.9 V, -40 C)
xd1 ph1 d1 vdd vss gaybo_clkgen_inv wn=0.42 wp=6

* --- p1e = ph1 OR cal = NAND(ph1b, NOT cal): one gate after ph1b. p1e falls when d1 rises,
* through two series nfets (n 6 each, ph1b at the output side) into ~40 fF: ~0.1 ns edge.
xp1e d1 calb p1e vdd vss gaybo_clkgen_nand2 wn=6 wp=3

* --- s1 = NOT((ph1b AND d1r) OR cal) = (ph1 OR ph1 delayed) AND NOT cal: AOI21 with d1r, the
* RC-delayed ph1b, at the output side of the same series nfet pair as p1e's NAND (n 6 each)
* into the same kind of load (~55 fF). s1 rises with ph1b through the parallel pfets (one
* gate after ph1b, not delayed), and falls at once when cal rises.
* The two paths differ by the RC alone: res_high_po w 0.35 l 10 (~10 kohm) into MIM
* 3.2 x 3.2 um (~22 fF) + the AOI's gates on d1r (~18 fF) + poly: 0.69 RC ~0.35 ns; gap
* measured 0.39 ns at tt, 0.31 (ff_hot) to 0.52 (ss_hot), set low so ff_hot keeps the order. The RC spreads about +27 % (ss: res and cap high) and -24 % (ff: low);
* gates would spread about 2x. cal enters through cald, two inverters, so that when cal
* falls with ph1's rising edge s1 rises after bhold falls (cal -> calb -> bhold is shorter).
xrd1 d1 d1r vss sky130_fd_pr__res_high_po w=0.35 l=10 mult=1
xcd1 d1r vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xcald calb cald vdd vss gaybo_clkgen_inv wn=1 wp=2
* S1 in calibration: tracks in ph2 of each cycle with ota_rst high, while S4 shorts the OTA
* outputs, so B follows the input and the doubler pumps without disturbing the integration.
xcph2 ph2 cald ota_rst cph2n vdd vss gaybo_clkgen_nand3 wn=0.84 wp=0.84
* pull-up p 3 / 2 (c): a 0.2-0.3 ns rise; a faster one lifted kp of the pair ~70 mV over vdd
xs1 d1r d1 cald cph2n s1 vdd vss gaybo_clkgen_aoai211 wn=6 wp=3 wnc=12 wpc=2
* s1b: n 1.5 / p 3 into ~50 fF, one inverter after s1 (~50 ps)
xs1b s1 s1b vdd vss gaybo_clkgen_inv wn=1.5 wp=3

* --- bhold = NOT((ph1 AND NOT cal) OR sd), sd = s1 delayed: rises when sd falls, >= 1 ns
* after s1 at every corner; falls with ph1 through one gate (s1 rises through two).
* Delay: min inverter (~10 kohm) + res_high_po w 0.35 l 27 (~26 kohm) into MIM 4.75 x 4.75 um
* (~48 fF): 1.7 ns at tt, 1.27 ns at ff_hot (the short end, >= 1 ns), 2.5 ns at ss_cold.
* Only its lower bound matters, so min inverters drive it.
xe1 s1 e1 vdd vss gaybo_clkgen_inv wn=0.42 wp=0.84
xre1 e1 e1r vss sky130_fd_pr__res_high_po w=0.35 l=27 mult=1
xce1 e1r vss sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75 mult=1
xe2 e1r sd vdd vss gaybo_clkgen_inv wn=0.42 wp=0.84
* AOI321 n 1 / p 1.5 into two 1 um gates; ph1 and ph2 at the vss ends of their stacks, so
* their edges land on inner nodes while bhold is high
xbh cald ota_rst ph2 calb ph1 sd bhold vdd vss gaybo_clkgen_aoi321 wn=1 wp=1.5

* --- s4 = (ph1 AND NOT cal) OR ota_rst; s4b its complement
xs4n ph1 calb ota_rst s4n vdd vss gaybo_clkgen_aoi21 wn=0.84 wp=1.68
* n 1 / p 2 into ~20 fF
xs4 s4n s4 vdd vss gaybo_clkgen_inv wn=1 wp=2
xs4m s4n s4m vdd vss gaybo_clkgen_inv wn=0.42 wp=0.84
* n 1.5 / p 3 into ~40 fF
xs4b s4m s4b vdd vss gaybo_clkgen_inv wn=1.5 wp=3

* --- p2 = ph2 AND NOT cal; p2b its complement
xp2n ph2 calb p2n vdd vss gaybo_clkgen_nand2 wn=0.84 wp=0.84
* n 1.5 / p 3 into ~40 fF
xp2 p2n p2 vdd vss gaybo_clkgen_inv wn=1.5 wp=3
xp2m p2n p2m vdd vss gaybo_clkgen_inv wn=0.84 wp=1.68
* n 3 / p 6 into ~140 fF (two lvt pfet gates 20 x 0.35 um)
xp2b p2m p2b vdd vss gaybo_clkgen_inv wn=3 wp=6

* --- CMFB clocks: free-running buffered ph1, ph2 and complements, n 2 / p 4 into ~100 fF
xc1m ph1 c1m vdd vss gaybo_clkgen_inv wn=0.5 wp=1
xc1 c1m c1 vdd vss gaybo_clkgen_inv wn=2 wp=4
xc1b ph1 c1b vdd vss gaybo_clkgen_inv wn=2 wp=4
xc2m ph2 c2m vdd vss gaybo_clkgen_inv wn=0.5 wp=1
xc2 c2m c2 vdd vss gaybo_clkgen_inv wn=2 wp=4
xc2b ph2 c2b vdd vss gaybo_clkgen_inv wn=2 wp=4

* --- comparator clock = ph2 AND cmp_en, n 1 / p 2 into ~20 fF
xckn ph2 cmp_en ckn vdd vss gaybo_clkgen_nand2 wn=0.84 wp=0.84
xck ckn cmpclk vdd vss gaybo_clkgen_inv wn=1 wp=2
.ends gaybo_clkgen
