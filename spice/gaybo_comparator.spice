.subckt gaybo_comparator vdd vss inp inn clk cmp

* TAIL
* 4/0.15: ~150 uA peak at 1.7 V
xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* lvt 4/0.3: ~10 fF a side, decides at CM 0.6 V at ss_cold
* Its offset (sigma ~5 mV) is divided by the OTA's ~250 of open-loop integration gain.
xm1 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATCH
* nfet 2/0.15: tau ~50 ps into ~15 fF
xm3 on op xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 op on xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet 2/0.15: restores the high side
xm5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
* 1/0.15: ~15 fF in < 0.3 ns
xm7 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* Equal inverters give op and on a load that does not depend on the latch's state.
* minimum inverters
xm11 onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm12 onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm13 opb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm14 opb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SR LATCH
* minimum NOR2 pair, holds cmp through precharge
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

* WIRE LOADS
* inputs from the OTA outputs: ~50 um
cwinp inp vss 5f
cwinn inn vss 5f
* latch nodes: ~15 um
cwop op vss 1.5f
cwon on vss 1.5f
* clock: ~40 um
cwclk clk vss 4f
.ends gaybo_comparator
