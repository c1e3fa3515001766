.subckt gaybo_clkgen vdd vss ph1 ph2 cal ota_rst cmp_en s1 s1b bhold p1e p2 p2b s4 s4b c1 c1b c2 c2b cmpclk
* static CMOS at L 0.15, rail outputs; gate cells below

* CAL COMPLEMENTS
* n 1 / p 0.84: slow rise, so bhold's kick at cal exit stays small
xcalb cal calb vdd vss gaybo_clkgen_inv wn=1 wp=0.84
* second inverter: at cal exit s1 rises after bhold falls
xcald calb cald vdd vss gaybo_clkgen_inv wn=1 wp=2

* PH1 COMPLEMENT
* p 6: fast rise, the sampling edge
* n 0.42: slow fall; a fast one kicked s1 80 mV below vss through the AOI's series nfet
xd1 ph1 d1 vdd vss gaybo_clkgen_inv wn=0.42 wp=6

* SAMPLING EDGE
* p1e = ph1 OR cal, two gates from ph1 and nothing else on its path
* n 6 series: ~0.04 ns fall into S2, S2x and the route
xp1e d1 calb p1e vdd vss gaybo_clkgen_nand2 wn=6 wp=3

* S1 CLOCK
* s1 = (ph1 OR ph1 delayed) AND NOT cal, OR ph2 AND cal AND ota_rst
* The falling edge differs from p1e's by the RC alone, 0.28 ns (ff_hot) to 0.50 ns (ss_hot).
* res_high_po 0.35 x 11 into 3.2 x 3.2 MIM and the AOAI's gates: 0.37 ns at tt
xrd1 d1 d1r vss sky130_fd_pr__res_high_po w=0.35 l=11 mult=1
xcd1 d1r vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
* In calibration S1 tracks in ph2 of each ota_rst cycle, while S4 shorts the OTA outputs:
* B never floats and the pair's doubler keeps pumping, and the input never reaches the
* open-loop integration. ph2 is used because ota_rst changes on ph1's rising edge.
xcph2 ph2 cald ota_rst cph2n vdd vss gaybo_clkgen_nand3 wn=0.84 wp=0.84
* n 6 series, c n 12: 0.14 ns fall; p 3 and c p 2: 0.25 ns rise (20-80 %)
* A faster rise lifted kp of the pair 70 mV over vdd.
xs1 d1r d1 cald cph2n s1 vdd vss gaybo_clkgen_aoai211 wn=6 wp=3 wnc=12 wpc=2
* n 1.5 / p 3, one inverter after s1
xs1b s1 s1b vdd vss gaybo_clkgen_inv wn=1.5 wp=3

* BODY HOLD
* bhold = NOT(ph1 AND NOT cal OR ph2 AND cal AND ota_rst OR s1 delayed)
* falls with ph1 in one gate, rises >= 1 ns after s1 falls (1.2 ns ff_hot, 2.3 ns ss_hot)
* min inverter, res_high_po 0.35 x 27 into 4.75 x 4.75 MIM: ~1.6 ns at tt
xe1 s1 e1 vdd vss gaybo_clkgen_inv wn=0.42 wp=0.84
xre1 e1 e1r vss sky130_fd_pr__res_high_po w=0.35 l=27 mult=1
xce1 e1r vss sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75 mult=1
xe2 e1r sd vdd vss gaybo_clkgen_inv wn=0.42 wp=0.84
* ph1 and ph2 at the vss ends of their stacks: their edges land on inner nodes while bhold
* is high. n 1 / p 1.5 into two 1 um gates and the route
xbh cald ota_rst ph2 calb ph1 sd bhold vdd vss gaybo_clkgen_aoi321 wn=1 wp=1.5

* S4 CLOCK
* s4 = ph1 AND NOT cal OR ota_rst
xs4n ph1 calb ota_rst s4n vdd vss gaybo_clkgen_aoi21 wn=0.84 wp=1.68
* n 1 / p 2 into S4's nfet
xs4 s4n s4 vdd vss gaybo_clkgen_inv wn=1 wp=2
xs4m s4n s4m vdd vss gaybo_clkgen_inv wn=0.42 wp=0.84
* n 1.5 / p 3 into S4's pfet
xs4b s4m s4b vdd vss gaybo_clkgen_inv wn=1.5 wp=3

* S3 CLOCK
* p2 = ph2 AND NOT cal
xp2n ph2 calb p2n vdd vss gaybo_clkgen_nand2 wn=0.84 wp=0.84
* n 1.5 / p 3 into S3's nfets (~110 fF)
xp2 p2n p2 vdd vss gaybo_clkgen_inv wn=1.5 wp=3
xp2m p2n p2m vdd vss gaybo_clkgen_inv wn=0.84 wp=1.68
* n 3 / p 6 into S3's pfets (~420 fF): ~0.12 ns after p2
xp2b p2m p2b vdd vss gaybo_clkgen_inv wn=3 wp=6

* CMFB CLOCKS
* free-running ph1, ph2 and complements; n 2 / p 4 drive the route
xc1m ph1 c1m vdd vss gaybo_clkgen_inv wn=0.5 wp=1
xc1 c1m c1 vdd vss gaybo_clkgen_inv wn=2 wp=4
xc1b ph1 c1b vdd vss gaybo_clkgen_inv wn=2 wp=4
xc2m ph2 c2m vdd vss gaybo_clkgen_inv wn=0.5 wp=1
xc2 c2m c2 vdd vss gaybo_clkgen_inv wn=2 wp=4
xc2b ph2 c2b vdd vss gaybo_clkgen_inv wn=2 wp=4

* COMPARATOR CLOCK
* cmpclk = ph2 AND cmp_en; n 1 / p 2 into ~20 fF
xckn ph2 cmp_en ckn vdd vss gaybo_clkgen_nand2 wn=0.84 wp=0.84
xck ckn cmpclk vdd vss gaybo_clkgen_inv wn=1 wp=2

* WIRE LOADS
* ~0.1 fF/um of minimum metal with fringe
* to the switch pair, across both halves: ~150 um
cws1 s1 vss 15f
cws1b s1b vss 15f
cwbhold bhold vss 15f
* to S2+, S2- and S2x at the OTA inputs: ~120 um
cwp1e p1e vss 12f
* to S3+ and S3- at B: ~150 um
cwp2 p2 vss 15f
cwp2b p2b vss 15f
* to S4 between the outputs: ~80 um
cws4 s4 vss 8f
cws4b s4b vss 8f
* to the CMFB switches at both outputs: ~200 um
cwc1 c1 vss 20f
cwc1b c1b vss 20f
cwc2 c2 vss 20f
cwc2b c2b vss 20f
* to the comparator: ~100 um
cwcmpclk cmpclk vss 10f
* fan-out inside the block: ~40 um
cwd1 d1 vss 4f
cwcalb calb vss 4f
cwcald cald vss 4f
.ends gaybo_clkgen

* GATES
* junction areas W x 0.29 um

.subckt gaybo_clkgen_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gaybo_clkgen_inv

* y = NOT(a AND b), a at the output side
.subckt gaybo_clkgen_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gaybo_clkgen_nand2

* y = NOT(a AND b AND c), a at the output side
.subckt gaybo_clkgen_nand3 a b c y vdd vss wn=1.26 wp=0.84
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gaybo_clkgen_nand3

* y = NOT(a1 AND a2 OR b), a1 at the output side, b's nfet half width
.subckt gaybo_clkgen_aoi21 a1 a2 b y vdd vss wn=0.84 wp=1.68
xna1 y a1 m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 m a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58}
xpa1 k a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 k a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b k vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gaybo_clkgen_aoi21

* y = NOT((a1 AND a2 OR b) AND c), c's nfet at vss, c's pfet across the output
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

* y = NOT(a1 AND a2 AND a3 OR b1 AND b2 OR c), a1 and b1 at the output side
* three-high nfets 1.5 x wn; pfet groups a, b, c in series from vdd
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
