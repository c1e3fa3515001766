.subckt gaybo_switch_pair vdd vss inp inn bp bn s1 s1b bhold wellp welln
* s1 high: track; bhold ties the wells to vss in hold and moves >= 1 ns after s1 falls

* S1+ MAIN SWITCH
* 20/0.15: ~40 ohm at Vov ~1 V (39 ohm tt, 37 ohm ss_cold); four 5 um fingers, B on the inner drains
xm1p bp gp inp wellp sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=5.05 pd=1.16 ps=12.0
* body tie in track: 2/0.15, ~0.5 kohm into ~45 fF of well, 25 ps
xmtp wellp gp inp wellp sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
* well to vss in hold: 1/0.15 pulls ~50 fF down in < 1 ns
xmhp wellp bhold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72

* S1+ BOOTSTRAP
* 22 x 22 um: ~1 pF, 16x the gate load; bottom plate (met3) on the driven cbbp
xcbp cbtp cbbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* bottom plate to input in track: 2/0.15, settles cbbp in ~0.1 ns
xm9p cbbp gp inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
* The bottom plate follows the input from s1's edge on, before the boosted gate opens m9p, so
* it dips only 0.1-0.2 V below vss while the gate's charge leaves the capacitor. 0.6/0.15 lifts
* it no faster than m8p lifts the gate: at 2/0.15 m8p saw 2.1 V at turn-on.
xm9sp cbbp s1 inp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.22 as=0.22 pd=1.92 ps=1.92
* bottom plate to vss in hold: 4/0.15, on bhold so it never pulls the input through m9p
xmcnp cbbp bhold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.44 as=1.44 pd=8.72 ps=8.72
* Top plate to vdd through an nfet on the doubled clock, so no gate sits on the top plate
* against vss at turn-off; 2/0.15 refills ~0.2 pC in a few ns.
xmcpp cbtp ck2 vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
* top plate to gate in track: 3/0.15 charges ~60 fF by ~1.6 V in < 0.5 ns
xm8p gp kp cbtp cbtp sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=1.08 as=1.08 pd=6.72 ps=6.72

* S1+ GATE OF m8p
* kick to the bottom plate at turn-on: 1/0.15 opens m8p within ~0.2 ns
xmkp kp s1 cbbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
* follower, keeps kp at cbbp when vin > vdd - Vth
xmfp kp gp cbbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
* kp to the top plate once gp starts to fall: m8p off, mgfp on, regenerative
* 0.42/0.15, weaker than mkp, which must pull kp down against it at turn-on
xmkqp kp gp cbtp cbtp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
* s1b's rise kicks kp ~1 V up, so m8p lets go of the gate as the pull-down starts
* 2.5 x 2.5 um: ~15 fF against ~15 fF on kp
xckp kp s1b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* S1+ GATE ONTO THE BOTTOM PLATE
* With kp at the top plate, the gate falls onto the bottom plate and carries it down to vss
* with the pull-down; gp - cbbp stays near 0, so m9p opens first and m8p, mkqp see ~vdd.
* 4/0.15 at vgs = vdd: the gate tracks the plate within ~50 mV at the pull-down's current
xmgfp gp kp cbbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.44 as=1.44 pd=8.72 ps=8.72

* S1+ GATE PULL-DOWN
* m7p at vdd keeps m10p's Vds below vdd while gp is boosted
* 4/0.15 each: ~1 mA, gp below Vth in ~0.3 ns, an input-independent edge
* m7p lvt: it conducts once dp is a threshold under vdd, while gp still sits at vin + vdd, so
* its drain-source peaks at vin + Vth; a standard device reached 2.07 V at tt.
xm7p gp vdd dp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.44 as=1.16 pd=8.72 ps=0.58
xm10p dp s1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.44 pd=0.58 ps=8.72

* CLOCK DOUBLER
* ck2 at vdd in track and ~1.8 vdd in hold, ck2b the opposite; shared by both sides
* pump caps: 7 x 7 um, ~100 fF
xcq2 ck2 q2d sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcq2b ck2b q2bd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 3 x 3 um to vss: doubled swing cut to ~0.8 vdd (ck2 3.41 V at ff_hot, 3.05 V at ss_cold)
xcd2 ck2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcd2b ck2b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* cross-coupled rechargers: 0.5/0.15, small junction load
xmq2 ck2 ck2b vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.18 pd=1.72 ps=1.72
xmq2b ck2b ck2 vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.18 pd=1.72 ps=1.72
* Diode clamps hold ck2 and ck2b at >= vdd - Vt through power-up and long static phases, so
* the first edge after one cannot pull ck2 near vss under a doubled ck2b. Off in operation.
xmcl2 vdd vdd ck2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xmcl2b vdd vdd ck2b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72

* DOUBLER DRIVERS
* Each cap's bottom falls in ~0.1 ns and rises in 4-9 ns through a 100 um res_high_po, so ck2
* and ck2b always rise behind the node they charge (mcp and mq2 act as followers) and no gate
* sees a doubled kick.
xmq2dn q2d s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
xmq2dp q2dm s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
xrq2d q2dm q2d vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1
xmq2bdn q2bd s1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
xmq2bdp q2bdm s1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
xrq2bd q2bdm q2bd vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1

* S1- MAIN SWITCH
* mirror image of S1+
xm1n bn gn inn welln sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=5.05 pd=1.16 ps=12.0
xmtn welln gn inn welln sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xmhn welln bhold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72

* S1- BOOTSTRAP
xcbn cbtn cbbn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xm9n cbbn gn inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xm9sn cbbn s1 inn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.22 as=0.22 pd=1.92 ps=1.92
xmcnn cbbn bhold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.44 as=1.44 pd=8.72 ps=8.72
xmcpn cbtn ck2 vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xm8n gn kn cbtn cbtn sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=1.08 as=1.08 pd=6.72 ps=6.72

* S1- GATE OF m8n
xmkn kn s1 cbbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xmfn kn gn cbbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
xmkqn kn gn cbtn cbtn sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
xckn kn s1b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* S1- GATE ONTO THE BOTTOM PLATE
xmgfn gn kn cbbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.44 as=1.44 pd=8.72 ps=8.72

* S1- GATE PULL-DOWN
xm7n gn vdd dn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.44 as=1.16 pd=8.72 ps=0.58
xm10n dn s1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.44 pd=0.58 ps=8.72

.ends gaybo_switch_pair
