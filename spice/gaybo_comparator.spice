* gaybo_comparator: StrongARM latched comparator, NMOS input, buffered SR latch (NOR) holding cmp.
* Fires once per trial in the 8th cycle's ph2 during calibration; idle (clk = 0) otherwise.
* Ports, in order:
*   vdd  supply  1.7-1.9 V
*   vss  ground
*   inp  in      OTA output +, 0.2..1.6 V, CM ~0.9 V (calibration: near vocm)
*   inn  in      OTA output -, as inp
*   clk  in      rail clock: 1 = evaluate, 0 = precharge (cmpclk = ph2 AND cmp_en)
*   cmp  out     rail level, 1 when inp > inn; held by the SR latch through precharge
* Budget: resolves 5 mV in < 5 ns at every corner; zero static current with clk = 0
* (only leakage); kickback small; input load < 50 fF per side.
* Offset: sigma ~5 mV (Avt ~5 mV.um over 4 x 0.3 um^2); it counts / 250 at the OTA input
* (architecture, offset budget), so the pair is sized for low load and kickback, not offset.
.subckt gaybo_comparator vdd vss inp inn clk cmp

* --- tail switch
* W/L 4/0.15: ~150 uA peak at vdd 1.7 V; short L for a fast start of the evaluation
xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- input pair (drains xp, xn)
* lvt W/L 4/0.3 each: Cgg ~10 fF per side (< 50 fF); L 0.3 for matching and less gate-drain
* kick. lvt: with standard-Vt the pair decided in 8 ns at CM 0.6 V (tt) and not at all at
* ss_cold; lvt decides in 1.4 ns (tt) and 4.9 ns (ss_cold) there, 0.6 ns at CM >= 0.8 V.
xm1 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- cross-coupled latch: inp > inn discharges xp, then on, faster: on falls, op stays high
* NMOS W/L 2/0.15: regeneration gm ~0.3 mS into ~15 fF per node, tau ~50 ps
xm3 on op xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 op on xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS W/L 2/0.15: restores the winning side to vdd, no static current once latched
xm5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- precharge (clk = 0): op, on, xp, xn to vdd, so no path to vss and no current
* W/L 1/0.15: recharges ~15 fF in < 0.3 ns; small, so little load on the latch nodes
xm7 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- output: op, on buffered by equal inverters, then a NOR SR latch holding cmp.
* The inverters give op and on a load that does not depend on the held state: a NAND latch
* hung directly on op/on loaded them unequally by state (stacked-device gate charge) and
* held its last decision against 5 mV (doc/failures.md).
* Inverters n 0.42 / p 0.84 (min, ~1.5 fF each side): onb rises when on falls
xm11 onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm12 onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm13 opb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm14 opb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NOR SR latch: onb (set) -> cmp = 1; opb (reset) -> cmp = 0; both 0 in precharge: holds.
* n 0.42, p 1.68 (two in series): minimum NOR2, drives the FSM's input bridge only
* cmp = NOR(opb, cmpb)
xm15 cmp opb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm16 cmp cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm17 ps1 opb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 as=0.48 pd=3.94 ps=3.94
xm18 cmp cmpb ps1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 as=0.48 pd=3.94 ps=3.94
* cmpb = NOR(onb, cmp)
xm19 cmpb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm20 cmpb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm21 ps2 onb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 as=0.48 pd=3.94 ps=3.94
xm22 cmpb cmp ps2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 as=0.48 pd=3.94 ps=3.94
.ends gaybo_comparator
