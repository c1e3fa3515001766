# GAYBO design failures

Each entry: what failed, its cause, the fix, and the run that showed it (`signoff sim CONFIG
BENCH --corner C`; block runs used the block's own working configuration while its first cut
was made, and are named by bench). Newest blocks first within each section.

## Switch pair (gaybo_switch_pair)
1. **The kit's well diode broke the transient.** Time step too small in track, then about
   6 uA of input current from nowhere; SFDR read 59-61 dBc. Cause: the combined kit model of
   sky130_fd_pr__model__parasitic__diode_pw2dn sets rs = 900e-12, which ngspice divides by an
   area given in um2, so the junction gets a ~1e-11 ohm series node that it can't step (a
   10 kohm charge of the diode alone stops 5 ns after its edge; rs = 0 or 900 runs). Fix: the
   well cell gaybo_switch_well holds a card with the kit's pw2dn numbers (grading, leakage,
   temperature coefficients, cj following the corner) and rs = 900 as the kit's ngspice
   parasitics file gives it; the earlier plain card and its 200 ohm ring resistor are gone.
   Runs: a 10 kohm charge deck with each rs, and switch_sfdr at tt (80.37 dBc).
2. **No operating point in track.** Starting from the operating point with s1 high failed at
   1.04 ns. Cause: the boost capacitor is open at DC, so track has no real operating point.
   Fix: benches start in hold (the whole-circuit decks start with cal = 1, which holds S1
   open). Run: the switch's Ron deck, first version.
3. **Bottom-plate undershoot.** vgs_max 2.19 V on mkp (gate s1 to cbbp) at turn-on. Cause: the
   bottom plate floated and swung -0.26 to -0.39 V while the gate charged. Fix: m9s (2/0.15, gate
   s1) holds the bottom plate at the input from s1's edge on. Run: switch_sfdr at tt, first
   version.
4. **PMOS top-plate charger overstressed.** 2.05 V gate to cbtp at turn-off. Cause: gp reaches 0
   before the boost capacitor's bottom plate falls. Fix: an nfet charger driven by a clock
   doubler (ck2, ck2b); the pfet removed. Run: switch_sfdr at tt.
5. **Default tolerances misread SFDR.** SFDR read 2.5 dB high at tt and 12 dB high at ss_cold.
   Cause: ngspice's default reltol of 1e-3 shows directly as error in the 64 samples. Fix:
   reltol 1e-5 in the bench (agrees with 1e-6 within 0.1 dB at tt). Run: switch_sfdr at tt and
   ss_cold with reltol 1e-3, 1e-5 and 1e-6.
6. **Overshoot on kp at ff_hot.** SFDR 77.5 dBc and 1.943 V. Cause: m6 (1/0.15) turned m8 off
   slowly and let s1's edge lift kp. Fix: m6 widened to 3/0.15: 79.5 dBc and 1.937 V (the
   voltage still over the 1.90 V budget, under the 1.98 V limit). Run: switch_sfdr at ff_hot.
7. **The first edges after power-up and calibration overstressed the clock doubler**
   (found by th_ready's vgs_max_v through power-up and calibration: 2.47 V on xmq2 at tt, 2.65 V at
   ff_hot; the top-plate chargers xmcpp/xmcpn 2.05-2.06 V). Cause: the doubler capacitors'
   driven plates (s1b, s1) rise with vdd at power-up, so the caps never charge; ck2 sits near
   vdd through calibration and the boost caps only reach ck2 - Vt; at the first track edge ck2
   fell to ~0.1 vdd as ck2b jumped to ~2 vdd, and at the first hold ck2 met a half-charged top
   plate. Fix: a ~20 fF MIM from ck2 and ck2b to vss (swing ~0.8 vdd), diode-connected nfet
   clamps from vdd, and a small inverter driving each doubler cap with a fast fall and a slow
   (poly-resistor) rise. The doubler and chargers now peak at 1.57 V (ff_hot). Runs: th_ready
   at tt and ff_hot (gaybo.toml) and a power-up deck of the pair alone.
8. **Clamps alone did not cure it** (mq2 2.48 V, mcpp 2.13 V at tt): a clamp cannot catch a
   0.2 ns fall, and the charger's stress came from the half-charged top plate anyway. Run: the
   pair's power-up deck at tt.
9. **A doubled swing cut to ~0.6 vdd cost linearity at ss_cold**: switch_sfdr 73.1 dBc (83.9
   before), the boost cap taking 5 periods to charge after calibration. Fix: ~0.8 vdd. Run:
   switch_sfdr and the power-up deck at ss_cold.
10. **Slow-edge drivers that failed first**: a plain 0.42/0.15 pull-up rose in 0.15 ns (the
   floating plate leaves ~15 fF of load); a long 0.42/2 pfet coupled the s1b edge into its
   output (ck2b 4.12 V); a 0.42/3 pfet used as a resistor overstressed itself (1.945 V at tt).
   Fix: a short switch plus a 0.35 x 100 um res_high_po. Runs: the pair's power-up deck at
   ff_hot and tt, th_ready at tt.
11. **A longer body pull-down (mh, L 0.5) to cut the gate undershoot made it worse** (1.947 V at
   ff_hot). Reverted. Run: the pair's power-up deck at ff_hot.
12. **The bootstrap pulled the input down at S1's turn-off.** switch_sfdr 79.3-84.0 dBc on
   the extracted pair, the pin 118-176 mV under its source within 4 ns of s1's fall at tt. Cause:
   mcn, on s1b, pulled the boost capacitor's bottom plate to vss while m9, gated by the still
   boosted gp, tied that plate to the input, so the current came through the 200 ohm source
   while S1 still conducted. Moving mcn to bhold (>= 1 ns later) gave 92.0 / 117.8 / 97.3 /
   93.4 dBc (tt / ss_cold / ss_hot / ff_hot, schematic) but left the top plate at vdd + |Vtp|
   against a discharged gate: m8 saw 2.26-2.44 V drain-source for about 1 ns a period. Fix:
   entries 13-17, then the turn-off of entry 17. Runs: switch_sfdr copies with the nodes
   probed, tt and ff_hot.
13. **A timed early-hold phase for mcn has no margin.** With mcn on a phase rising 0.1 ns after
   s1 is low, m8 stayed at vdd and the pair read 91.9-112.6 dBc at the four corners; at
   0.05 ns mcn overlapped m9 (pin kick back to -138 mV), at 0.15 ns m8 reached 2.07-2.33 V. A
   window of about 50 ps between m9 opening and the gate reaching vss, which no clock edge
   holds over the corners. Not used. Runs: switch_sfdr copies with an ideal extra phase.
14. **Holding kp at vdd - |Vtp| sent the bottom plate below vss.** With kp pulled to a
   reference about 0.5 V under vdd, m8 keeps draining the top plate down with the gate and
   stops near vdd (m8 <= 1.91 V), but it keeps conducting below threshold until bhold, and the
   floating bottom plate reached -0.04 to -0.14 V (ideal reference) or -0.3 to -0.65 V (a diode
   reference, whose drop at microamps is 0.7 V; ss_cold stopped converging). Not used. Runs:
   switch_sfdr copies at the four corners.
15. **A transmission gate in place of the bottom plate's tie did not cut the pin kick.** A copy
   whose bottom plate was cut off from the pin at s1's edge (lvt transmission gate, no m9) still
   kicked the pin -84 mV at tt, and lost the pair to 78.2 dBc at ff_hot (the tie's resistance
   follows the input). So the kick left after entry 12 is the main switch's own channel and
   overlap charge at turn-off, which every sampler has; a slower gate edge lowers it (-24 mV at a
   quarter of the pull-down) but costs the pair 8-22 dB. Runs: switch_sfdr copies at tt and
   ff_hot.
16. **Stopping the gate one |Vtp| above vss starved the pull-down.** A diode-connected pfet at the
   foot of the gate pull-down kept m8 at vdd, but the cascode m7, its source lifted by the diode,
   let the gate fall in about 1 ns, and the pair read 45-81 dBc. A gp-low detector driving mcn
   (nfet sense with its gate at vdd, NOR with s1) fired 0.1 ns after the gate reached vss.
   Neither used. Runs: switch_sfdr copies at the four corners.
17. **The turn-off that stands: the gate falls onto the bottom plate.** s1b's rise kicks kp up
   through a 2.5 x 2.5 um MIM, m8 lets go, the pull-down starts the gate down, and mkq (gate gp)
   pulls kp to the top plate, which turns mgf on between the gate and the bottom plate. The
   pull-down then carries gate and floating capacitor to vss together, m9 opens as soon as gp
   meets the plate, and mcn on bhold only holds the plate. Every bootstrap device stays within
   the capacitor's own voltage: at turn-off m8 and mkq stay within 0.03 V of vdd (1.93 V at sf,
   1.9 V, -40 C). Without the
   kick capacitor the regeneration does not start while m8 holds the gate (ss_cold failed, the
   plate at -0.65 V); with mkq at 1 um it fought mkp at turn-on and ss_cold failed. Runs:
   switch_sfdr copies at the four corners and at six crossings.
18. **m8 overstressed at turn-on.** 2.11-2.19 V for about 60 ps as s1 rose. Cause: m9s lifts the
   bottom plate, and the top plate with it, before m8 has charged the gate. Fix: m9s 0.6/0.15
   (from 2/0.15) and m8 3/0.15 (from 2/0.15): <= 1.97 V at sf, 1.9 V, -40 C. The price is a
   dip of the bottom plate while m8 takes the gate's charge from the capacitor: -0.17 V at tt
   (-0.14 V at sf, 1.9 V, -40 C) for about 50 ps on the clock generator's phases. Tried and
   dropped: m9s 1-1.5 um with mk 2 um (dip -0.05 to -0.1 V, but m8 1.96-1.99 V at sf, 1.9 V,
   -40 C); m9s on a delayed s1 (dip -0.28 V); a pulse holding the plate at vss for the first
   0.3 ns of track (dip -0.05 V, m8 1.94 V, but the pair fell to 87-88 dBc at ff_hot). Runs:
   switch_sfdr copies at the four corners and at the 1.9 V, -40 C crossings; switch_order
   copies at tt and sf, 1.9 V, -40 C.
19. **The gate pull-down's cascode saw 2.07 V.** Found by the new drain-source figure in th_sfdr
   at tt. Cause: m7 conducts only once dp is a threshold under vdd, so its drain-source reaches
   vin + Vth while gp still sits at vin + vdd. Fix: m7 as nfet_01v8_lvt (1.94 V at tt, 1.92 V
   at ff_hot). A pfet holding dp at vdd in track moved the peak to turn-off (2.00 V at ff_hot)
   and lifted dp 0.09 V over vdd; dropped. Runs: th_sfdr and th_ready at tt, ff_hot and 1.9 V,
   -40 C on copies of the schematic pair.
20. **The wells' step to vss in hold reached B through the main switch's own junction**,
   costing 1.65 dB of switch_sfdr at tt on the repaired pair (98.33 dBc read before bhold
   rises, 96.68 after). Cause: each well falls from 0.37-0.83 V (where the falling gate left it)
   to vss across the main switch's drain area and its gate-edge sidewall (W x cjswgd), in about
   equal parts: B's step at 0.9 V fell from -1.90 to -0.95 mV with ad = pd = 0 and to zero with
   cjswgd also zero. Moving the pull-down 5 ns later changed nothing. Tried: each well pushed
   down by a fixed ~0.5 V through a 3 x 3 um MIM from an inverted bhold, in place of the pull-down
   to vss: 99.36 / 121.64 / 104.14 / 100.52 dBc against 96.68 / 110.17 / 99.38 / 98.14
   (tt / ss_cold / ss_hot / ff_hot), better than the body at vss at every corner (97.80 /
   108.04 / 102.25 / 99.72), every well junction reverse-biased in hold by >= 0.33 V, th_sfdr
   unmoved, its inverter's nfet at 1.974 V drain-source at ff_hot with a 1/2 inverter and
   1.939 V with 2/4. Not adopted yet: it was run on the schematic pair only, and the drawn pair,
   th_ready and the 1.9 V, -40 C rows have not been run with it. Runs: copies of switch_sfdr,
   model/extract_pedestal.spice and th_sfdr, schematic pair.
21. **mkq and m8 overstressed at ss, 1.9 V, -40 C.** th_sfdr read 2.0187 V and th_ready
   2.0168 V (limit 1.98) from the top plate to the gate as S1 closes, on mkqp's gate-source and
   m8p's drain-source, the same turn-on overstress that reads 1.973 V at sf there. Found once
   the rows at 1.9 V, -40 C were run at ss as well as at tt and ff. Cause, as far as read: with
   slow pfets and the largest boost, m8 charges the gate from the top plate slower than the
   plate rises. Not fixed; the four rows are listed in signoff/pending. Runs: th_sfdr and
   th_ready at ss_cold with vdd 1.9 V, -40 C, commit 5b9c5eb. Three sizes tried on the
   schematic pair (th_sfdr at ss_cold and at ss, 1.9 V, -40 C, the other blocks as in e3dc412),
   none a fix: the schematic pair as it is reads 2.033 V there, set by m7's drain-source, and
   1.994 V on m7 even at ss_cold itself (the extracted pair: 1.972 and 1.943 V on m7); m8 at
   4 um read 2.038 V and at 5 um 2.040 V, m9s at 0.42 um 2.038 V, each on m7. So a faster m8
   only moves the stress to the gate pull-down's cascode, and the drawn pair's parasitics hold
   that cascode about 50 mV lower than its schematic; the next attempt is at m7 and the pull-down's
   timing, on the drawn pair.

## OTA, CMFB, trim DAC
1. **vbp sat at 1.8 V.** Cause: the pin ibp and the net vbp were separate nets. Fix: joined
   inside the OTA. Run: an operating-point deck of the OTA at tt.
2. **A0 57 dB, GBW 40 MHz.** Cause: the lvt pair at L 0.5 had gm/Id ~ 9.5 and low ro; sinks and
   cascodes were short. Fix: pair 220/1, sinks L 3, cascodes L 1.5. Run: ota_ac at tt.
3. **Gain at +/-0.6 V output 54 dB at ss_hot.** Cause: standard-Vt PMOS cascodes needed vbpc ~
   0.15 V at 1.7 V, putting the bias NMOS and cascodes in triode. Fix: lvt PMOS cascodes and
   bias diode, wider cascodes. Run: ota_ac at ss_hot.
4. **DAC bit ratio 1.6 instead of 2.** Cause: pfet_01v8 |Vth| drops ~40 mV from W 8 to W 2
   (narrow-width effect) in width-scaled cells. Fix: identical unit cells as separate
   instances (2^k units a bit). Run: trim_span at tt.
5. **trim_span took 171 s.** Cause: a two-pass DC sweep at every code. Fix: an ideal servo
   finds each code's null at one operating point (2.7 s). Run: trim_span at tt.
6. **CM error 88 mV 2 us after power-up.** Cause: ~6 pF of sink gate on cmfb gave ~3 %
   correction a cycle while the outputs were railed. Fix: half the sinks fixed at vbnr,
   Cs = Cr = 0.15 pF. Run: ota_cmfb_tran at tt.
7. **ota_ac printed no figures** ("no such variable"). Cause: vectors echoed from an earlier
   plot. Fix: each figure echoed right after its own analysis. Run: ota_ac at tt.
8. **th_noise missed its limit: 210 uV rms at tt, 85 C (limit 180).** Cause: the OTA's hold
   noise (199 uV) was thermal, the four folding sinks ~78 uV each, the pair 47, the top sources
   44, the NMOS cascodes 42: sinks at ~1.8x and top sources at ~0.8x the pair's gm. Fix, in
   recorded attempts: (1) res_high_po degeneration, 1.2 kohm under each sink (the vbnr diode and
   the vbpc mirror get ten such units in series, so the ratio holds): 198.7 -> 153.9 uV hold at
   tt, ff_hot still 175.7 uV total; (2) a larger tail or a smaller pair alone: too little, and
   the smaller pair cost 3 dB of A0; (3) the cascode branch cut from 110 to 70 uA: ff_hot 163.7
   uV total, but GBW 56 MHz at ss_hot; (4) tail 26 units: GBW back to 67 / 62 MHz; (5) pair
   110/0.5 or 150/0.7: rejected, A0; (6) shorter cascodes (73/1, 147/1): ff_hot 155.5 uV total,
   kept. Runs: th_noise at every corner, ota_ac, trim_span, th_step, th_sfdr at tt.
9. **Cascode in triode after degeneration.** Raising vbnc by the new 0.12 V drop put the NMOS
   cascode in triode at vocm - 0.3 V on ss_hot (gain at +/-0.6 V 53.7 dB). Fix: the drop taken
   from the sinks' own margin, vbnc unchanged, the cascode current cut (Vdsat 0.09 V). Run:
   ota_ac at ss_hot.
10. **Sinks at the edge.** Widening the vbnc diode to 1.5/3 lowered vbnc by ~90 mV, not 45;
   the sinks sat at Vds ~ Vdsat and A0 fell to 62-65 dB. Fix: back to 1.2/3. Run: ota_ac at tt.
11. **Trim span short after the tail grew.** span_mv 18.37 at ss_cold (limit 20): the span
   follows Iunit/gm1 and gm1 rose ~13 %. Fix: DAC unit L 5.5 -> 4.85 (21.06 mV). Run: trim_span
   at ss_cold.

12. **Written as drawn units, the trim span fell under its limit.** With the OTA as units (tail
   26 x 8/1, pair 22 x 10/1 a side) and the DAC as it was, trim_span read 20.08 mV at ss_cold
   and 19.92 mV at sf, 1.9 V, -40 C. Cause: the tail now matches its bias diode, so the pair's
   current and gm1 rise while the DAC's unit current stays; the span is Iunit/gm1. Fix: the
   DAC's current taken from the tail's own units (below). Run: trim_span, the unit netlists.
13. **The gain at full output swing fell under its budget as units.** 58.6 dB at ff, 1.7 V,
   85 C and 59.9 dB at ss_hot, A0 69.9 dB. Cause: at +0.3 V the PMOS cascodes had 0.14 V across
   them against a 0.17 V Vdsat, and the sinks sat 20-55 mV from triode. Fix: PMOS cascodes 35 x
   7/1 (from 21), the vbnc diode 0.9/3 (from 1.2/3), the vbpc diode 1.8/1 (from 1.4/1): 61.5 dB
   there, 62.0 dB at ss_hot. Run: ota_ac sweeps of the three sizes at the corners and crossings.
14. **A DAC fed from one mirrored unit spread over mismatch.** One tail unit, a 1:1 nfet mirror
   and a 16-cell diode: the span moved +/-4 % over eight samples, 20.78 mV at sf, 1.9 V, -40 C.
   Cause: the single reference unit and its mirror carry all the spread. Fix: five of the
   tail's own 8/1 units feed 77 equal 2/4 legs, so the unit current is 5/77 of a tail unit, a
   ratio of counts (spread -1.1 / +2.7 %). Run: trim_span with 8 samples.
15. **Exact unit ratios upset the common-mode balance.** cmfb_settle read 22-35 mV with 10 + 10
   sink units, and -8 to -27 mV with 11 + 11. Cause: the single wide sinks and tail of the old
   netlist had balanced the DAC's common-mode current by chance. Fix: 11 fixed and 10 CMFB sink
   units a side, and six DAC legs into each folding node as fixed common-mode current:
   -12.8 to +8.6 mV over the four corners and six crossings. Run: ota_cmfb_tran.

## Comparator, bias, clock generator
1. **The comparator kept its last decision** (polarity_ok = 0 against +5 mV). Cause: a NAND SR
   latch hung on the StrongARM's outputs loaded them unequally with the state it held. Fix:
   equal inverters on both outputs, then a NOR SR latch in place of the NAND first drawn. Run: cmp_decide
   at tt, first version.
2. **Comparator slow at low common mode**: 8.2 ns at 0.6 V (tt), no decision at ss_cold. Cause:
   standard-Vt input pair too close to the CM. Fix: nfet_01v8_lvt pair (1.4 / 4.9 ns). Run:
   cmp_decide with CM 0.6 V at tt and ss_cold.
3. **ibn 9.62 uA at ss_cold.** Cause: a standard-Vt PMOS diode needed ~1.4 V and squeezed the
   NMOS branch feeding it. Fix: lvt PMOS mirror (9.99 uA). Run: bias_startup at ss_cold.
4. **s1 - p1e gap spread 0.40-0.89 ns over corners.** Cause: minimum inverters and unequal gate
   paths doubled the delay at ss; the first RC left out driver resistance and poly capacitance.
   Fix: p1e = NAND(ph1b, calb) and s1 = AOI21(d1r, ph1b, cal) behind one shared strong inverter,
   so only the RC differs: 0.31-0.52 ns (ss_hot 24 ps over the 0.5 ns budget, still open).
   Run: clkgen_edges at ss_cold and ff_hot.
5. **bhold fell 6 ps after s1 rose at cal exit (ff_hot).** Cause: cal reached s1's gate one
   inverter before calb reached bhold's. Fix: s1 fed from cal through two inverters (cald).
   Run: clkgen_edges at ff_hot.

6. **The first samples flagged ready were wrong**: the first valid sample erred by 1.06 mV at
   tt and 5.06 mV at ss_cold against a sine fitted to the next 32. Cause: cal gated S1's clock,
   so B floated through calibration and the clock doubler never pumped; the first tracks
   barely conducted and then kicked vcmi. Fix: in calibration S1 tracks in ph2 of every
   ota_rst cycle, while S4 shorts the OTA outputs: 0.067 mV at tt, 0.119 mV at ss_cold. Run:
   th_ready (first_err_mv) at tt and ss_cold.
7. **S1 clocked through all of calibration moved the trim by one code** with a live input (44
   against 45 at tt, 46 against 47 at ss_cold). Cause: B's steps reach the open-loop OTA
   through the sampling capacitors during its integration. Not kept. Run: th_ready_trim with
   the input on.
8. **s1 dipped 80 mV below vss at ph1's rise** (1.983 V gate-source at tt, 1.9 V, -40 C).
   Cause: ph1b's fast fall coupled into s1 through the AOI's series nfet. Fix: ph1b's nfet
   0.42 um; its rising edge, which sets the sampling instant, is unchanged. Run: th_sfdr at
   tt, 1.9 V, -40 C.
9. **kp rose 66-74 mV over vdd at the first s1 edge after calibration** (xm8 at 1.974 V).
   Cause: a steep s1 rise. Fix: s1's pull-up p 3, a 0.25 ns rise. Run: th_ready at tt, 1.9 V,
   -40 C.
10. **bhold overshot vdd by 48-56 mV** from the ph1, ph2 and calb edges on the transistors at
    its output side. Fix: ph1 and ph2 at the vss ends of bhold's stacks, and calb rises slowly.
    Buffering bhold made it worse (1.994 V), because it drives only ~4 fF of gate and any
    output stage lifts it ~90 mV. Run: th_ready at tt, 1.9 V, -40 C.
11. **The s1 to p1e gap cannot hold 0.3-0.5 ns at both ends** with the wire loads: 0.283 ns at
    ff_hot, 0.500 ns at ss_hot. S1 itself opens later than s1's edge, so the order holds.
    Run: clkgen_edges at tt, ff_hot and ss_hot.

## Measurements and benches
1. **sfdr.tcl refused a clean record** ("does not match the spectrum"). Cause: the check's DFT
   scaled the N/2 bin by 1/N; ngspice's fft scales it by 2/N like every other bin. Fix: 2/N for
   every bin but DC. Run: th_sfdr at tt (gaybo.toml), first version.

2. **switch_sfdr at 24.84 MHz read 0.4 dB high at the bench's tolerance.** The undersampled
   copy that `make body-tie` writes read 80.39 dBc at tt with reltol 1e-5 against 79.96 with
   1e-6 and with 1e-7. Cause: the switch alone samples on its own gate edge, and at 24.84 MHz
   the input crosses that edge five times faster than at 4.84 MHz, so the error of the
   sampled value grows with it. Fix: that copy runs at reltol 1e-6 (1e-6 and 1e-7 agree within
   0.08 dB at ss_hot). th_sfdr's copy at 24.84 MHz keeps 1e-4 (1e-5 read 0.2 dB from it at tt).
   Runs: the copy at tt and ss_hot with reltol 1e-5, 1e-6 and 1e-7.

## Top cell (gaybo_th)
1. **S3 and S4 over their Ron budgets at ss_cold.** hold_ron at ss_cold: S3 (n 20/0.15 + p
   40/0.35 lvt) 415 ohm against 300, S4 (n 5 + p 10) 1.7 kohm against 1 kohm, both worst near
   1.0-1.1 V where neither lvt device has much overdrive at 1.7 V and -40 C. Cause: sized from
   tt mobility. Fix: S3 n 30 + p 60 (276 ohm), S4 n 10 + p 20 (836 ohm). Run: hold_ron at
   ss_cold, before and after.
2. **Two runs in one ngspice session gave a wrong fixed-code run.** th_offset ran its test = 1
   run after the calibration run in the same session (alterparam, reset): offset_pre read
   about -35 mV for every sample whose calibrated code had bit 5 set. Cause: d_cosim keeps the
   Verilated FSM's state across reset, so an output that the new run's reset does not change
   makes no event, and its dac_bridge output stays at 0 (trim5 read 0: code 0, not 32). Fix: one
   ngspice session a run (bench/th_offset.sh and bench/th_ready_trim.sh run ngspice twice
   with the same header and seed). Run: th_offset at tt, 16 samples, before and after
   (offset_pre_mv 0.88-37.4 mV, then 0.11-4.1 mV, tracking the codes 28-35).
3. **The noise deck's common-mode fixture had the wrong sign.** th_noise first read 55 uV of
   hold noise. Cause: the fixture drove cmfb with vocm - CM, positive feedback (more cmfb sinks
   more current and lowers the outputs), so the hold operating point was not the product's.
   Fix: CM - vocm, and the deck now fails when the hold operating point's CM is more than
   20 mV off vocm. Run: th_noise at tt (55 uV, then 199 uV of hold noise, ocm_err_mv -0.44).
4. **A comparison read as a redirect.** th_ready stopped with "ambiguous output redirect".
   Cause: `>` and `<` inside a .control `let` are ngspice's redirects. Fix: `gt`, `lt`.
   Run: th_ready at tt.
5. **th_settle missed at ss_hot: 1.405 mV** (limit 1.0), the only corner. The held value
   settled within 30 ns, then fell by 1.4 mV with an ~80 ns tail to 2.4 mV short of the input.
   Cause: with vocm = vdd/2 (0.85 V at 1.7 V) the output's low side (0.55 V) left the NMOS
   stack of sink, degeneration and cascode too little headroom at ss_hot, so the gain there
   collapsed as the common mode settled. Fix: vocm = 20/36 vdd (two divider units moved from
   the top string to the middle of gaybo_bias's divider): 0.217 mV at ss_hot, every other
   corner <= 0.023 mV; th_sfdr at ss_hot unchanged (70.1 dBc; its cause is the next entry).
   Run: th_step at ss_hot before and after, then every whole-circuit bench again at
   every corner.
6. **th_sfdr read spurs at bins 29, 30 and 32 at ss_hot** (71.7 dBc, fs/2 the largest). With
   the input removed the held values carried no alternating term. Cause: the record began 19
   cycles before ready, while vcmi was still recovering from the end of calibration (0.40 V
   against 0.47 V at its first sample); the sampling instant moves by 0.94 ps per mV of vcmi,
   so a decaying timing error times the slope of a 31/64 fs input alternated from sample to
   sample. Fix: th_sfdr records the 64 holds after ready and writes no record unless ready is
   high through them: 85.2 dBc at ss_hot, set by HD3. Runs: th_sfdr at ss_hot and tt before and
   after, and copies of the deck with vcmi held by a source and with S1 clocked through
   calibration.

## Drawn switch pair (layout/gaybo_switch_pair.tcl)
1. **The first GDS had no wells or rings**, and Magic still exited 0. Cause:
   sky130::deep_nwell_draw and subconn_guard_draw read the box in internal units and drew
   nothing under `units microns`. Fix: both are called under `units default`, and `make layout`
   fails on the kit's "must be at least" messages. Run: the first picture of the layout.
2. **Magic DRC errors in the first draft** (met1.2, capm.11). Cause: a doubler resistor's end on
   mq2's strips, which would also have shorted q2dm to vdd, and MIM plates closer than 1.34 um
   to other met3. Fix: the resistor placed by its inner end between the driver strips, the
   boost capacitor 0.5 um further out, via3 landings 1.5 um below the plates. Run: the pair's
   DRC.
3. **Clock tracks side by side raised the gate voltage.** With s1 beside s1b (6.5 fF) th_ready's
   vgs_max at ff_hot was 1.9765 V on the extraction; bhold beside s1 gave 2.0047 V. Fix: a
   supply track between every two clock tracks (s1 to s1b 0.5 fF): 1.955 V in th_ready and
   1.946 V in th_sfdr at ff_hot. Runs: th_ready and th_sfdr at ff_hot on the extraction.

## Drawn hold network (layout/gaybo_hold_network.tcl, bench/hold_pedestal.spice)
1. **Strips routed out through the gate contacts.** The kit's nfet generator ignores topc 0 at
   L = 0.15 um with more than one finger and places the gate contacts alternately above and
   below the channel, so S3's first routing brought its source and drain strips out across
   them; DRC does not see such a short. Found by reading the generator. Fix: m2 straps across
   the channels, as the pair's main switch has, with the two gate rows joined on one side.
2. **Magic DRC errors in the first draft.** m3 pads of the via stacks under the minimum area,
   and S2x's two via pads 0.12 um apart. Fix: longer m3 pads, S2x's vias offset in y.
3. **The leaf's pedestal deck stopped on "timestep too small"** 7-40 ns into the first hold,
   always at a branch of an ideal phase source. Cause: an ideal amplifier with no reset drove
   the outputs past the rails in track (its loop is open while S3 is off), into the drain
   junctions of S3's and S4's pfets, and the ideal sources that drove the gates carried the
   solver's error. Fix: the amplifier is reset to vocm with S4, as the OTA is, and each phase
   drives its gates through 100 ohm; the deck runs at reltol 1e-5 (1e-6 failed). Runs: copies of
   bench/hold_pedestal.spice at tt by hand.
4. **Drawing the network cost the whole circuit 4.5 dB at tt** (th_sfdr 100.01 against 104.55
   dBc on the schematic network, OTA of commit b61e029), HD3 in both. Cause: B's capacitance to
   vss (72-76 fF a side: the bottom plates and the m2 that joins them under the array) adds
   common-mode load, and the level-dependent part of the common-mode step at the start of hold
   is still on the outputs at the read: 2.5 dB of it is B to vss, 0.3-0.4 dB each T to vss,
   B+ to B- and T+ to T-. Not fixed in the drawing yet: joining the bottom plates on m3 in the
   gaps is worth about 1.25 dB (an edited extraction); the OTA of commit 1ae1db2 brings the whole
   circuit back to 103.79 dBc at tt with the network extracted. Runs: th_sfdr at tt on edited
   copies of the extraction, one group of capacitors removed at a time.

## Model (model/)
1. **The OTA's DC curve read the hold stage's HD3 6 dB high.** The first extraction took the
   hold stage's static curve from a DC sweep of the OTA alone (ideal bias currents and common-mode
   loop, a DC servo on the input) and predicted HD3 of -97 dBc at tt; the whole circuit gives
   -102.6 dBc at 4.84 MHz and -103.7 dBc at 0.47 MHz, so the switch was not the cause. A
   closed-loop hold fixture read 48 ns into hold showed about half the DC curve's compression at
   0.6 V (10 against 27 uV), the same fixture read 148 ns in showed all of it, and the same
   fixture with gaybo_bias in place of the ideal 10 uA sources gave -127.6 dBc. Cause: the
   curve's nonlinear part is a few uV, so it moves with the bias, the common modes, the CMFB's
   state and the slow part of the settling, which no fixture around the OTA reproduces. Fix:
   model/extract_hold.spice takes the curve in place, a DC-level sweep of the whole circuit
   read where the product is read; the model then gave -103.6 dBc at tt (1.0 dB from the
   circuit). Runs: model/extract_ota.spice and fixture decks by hand at tt, th_sfdr at tt with
   fin = 0.46875 MHz, then the bench model at tt.
2. **The DC sweep with gaybo_bias jumped to a dead solution.** At some points of the servo's
   sweep ngspice landed where the OTA gives no gain (the servo's input equal to minus the
   target), even with 5 mV steps or a sweep from zero outward. Fix: extract_ota.spice keeps
   ideal 10 uA bias currents; it gives only the open-loop gain and offset at zero output and the
   capacitances, which the bias block does not move (tail current 238 against 240 uA at tt).
   Run: model/extract_ota.spice at tt.
3. **A hold fixture with an ideal common-mode loop stopped on a time step** (gain 20, at S3's
   closing) and with gain 1 settled its common mode so slowly that the differential tail
   followed it. Fix: the real gaybo_cmfb on gaybo_clkgen's phases, later the whole circuit in
   place. Run: model/extract_hold.spice, first versions at tt.

4. **A hold-curve block run with fixtures around the hold stage missed the in-place curve.**
   Starting from the in-place run and replacing one block at a time at tt and ss_hot: ideal
   10 uA bias currents moved E3 by 2.5 dB at ss_hot (the mirrors give 1-3 % off 10 uA, and ideal
   sources at the mirrors' own values kept it within 0.4 dB); a 200 ohm fixture in place of the
   switch pair moved E3 by 16 dB at tt and 11 dB at ss_hot; fixed DAC currents moved E5 by 2.4 dB
   at tt; a static common-mode loop in place of the SC CMFB moved E5 by 23-33 dB; clock edges
   replayed from a block run of gaybo_clkgen moved E5 by 2.3 dB (p1e fell at 53 V/ns against 43).
   Cause: read 48 ns into hold, the curve still carries each hold's common-mode step and the
   loop's ringing. S1's turn-off pulls about 60 fC out of each B after S2 has opened, which drops
   the floating top plates' common mode from 0.50 to 0.28 V; S3 passes that step to the outputs
   and the SC CMFB is still taking it back at the read, with the loop's gain a little different
   at each level. The DAC's outputs on the folding nodes shape the ringing (time constant 3.4
   against 4.2 ns without them). A level-independent 46 fC taken from each B at S1's edge, with
   the fixture in place of the pair, gave back E3 and E5 within 0.4 dB. Fix:
   model/extract_hold_block.spice keeps every block of the hold stage and leaves out only the
   FSM (its pins tied as after ready at test = 1), the comparator and the common-mode divider
   (vcmi and vocm from sources): E3 and E5 within 0.9 dB and HD3 within 0.05 dB at tt and
   ss_hot. Runs: copies of model/extract_hold.spice cut down one block at a time at tt and
   ss_hot, with the block runs of gaybo_bias, gaybo_trimdac, gaybo_cmfb and gaybo_clkgen for
   the fixtures' values.
5. **The switch's N side was fitted 0.1 V off at 1.7 V.** extract_switch drives inn at vdd less
   inp, while extract.tcl placed the N side's points at 0.9 V less inp, so at ss_cold and
   ss_hot the N side's g(v) was labelled 0.1 V off (G1N -3.70e-4 against -3.48e-4 S/V on its own
   level at ss_hot). Fix: the N side's level is vdd - inp - 0.9. Run: the bench model at ss_hot.
6. **The model missed at ss_cold once the bootstrap was repaired.** CI's run of the repaired
   pair read model_match 3.14 dB and model_switch_match 3.61 dB at ss_cold (limits 3 dB), where
   the whole circuit reads 104.4 dBc and the pair alone 109.5 dBc. Tried, in this order:
   - Each level of the pedestal and hold-curve decks taken right after a track at its mirror,
     as a 31/64 fs input presents each sample. The pedestal's cubic changed sign at ss_cold on
     the schematic pair, but the model moved further off (3.36 and 5.45 dB). Reverted.
   - The extraction decks at reltol 1e-6 instead of 1e-5. The pedestal's HD3 at ss_cold moved
     from -113.1 to -107.0 dBc, within 2.5 dB of the pair; at 1e-5 its sub-microvolt cubic was
     set by the solver. The hold curve did not move (E3 and E5 within 0.01 %), and the
     in-place whole-circuit deck stopped on a time step at 1e-6. Kept for the pedestal deck.
   - th_sfdr at reltol 1e-5 instead of 1e-4: 103.86 against 104.38 dBc at ss_cold, which puts
     the model 2.62 dB from the whole circuit. With the rows' ten runs at 1e-5, CI took 38.4 min
     and 234.7 CPU-minutes (th_sfdr's runs 1.4 to 2.5 times longer), so the rows, which need
     62 dBc, stay at 1e-4 and the bench model runs its own copy of th_sfdr at 1e-5.
   Runs: the bench model at each corner and th_sfdr at ss_cold, on copies of the decks.

## FSM flow (flow/)
1. **Magic's DRC found 26 licon.8a errors in the first routed GDS,** all inside 13
   sky130_fd_sc_hd__clkdlybuf4s15_1 port buffers. Cause: the kit's GDS of four cells
   (a2111oi_0, buf_16, clkdlybuf4s15_1, clkdlybuf4s18_1); their Magic views are clean. Fix:
   DONT_USE_CELLS in flow/config.mk. Run: bench/fsm_flow.sh, first flow run; every later run
   shows 0.
2. **fsm_flow printed slack_slow_ns = 0.000 with the slow corner's timing log missing.** Cause:
   bash command substitutions do not inherit `set -e`. Fix: `shopt -s inherit_errexit`. Run:
   the bench's parser run on a copy of the flow's outputs with the log deleted.
3. **flow/sta.tcl's first version printed 0.000 slack.** Cause: `sta::worst_slack_cmd` returns
   seconds. Fix: `worst_slack -max` and `-min`. Run: flow/sta.tcl by hand.
