* gaybo_switch_pair: the input sampling switch pair S1+ / S1- of GAYBO.
* Two bootstrapped switches after Abo and Gray: a boost MIM capacitor, charged to vdd in
* hold, is put between the input and the gate of the main nfet_01v8 in track, so its Vgs is
* ~0.9*vdd whatever the input. The main switch sits in a DNW-isolated p-well whose body is
* tied to the input side in track (threshold does not follow the input) and to vss in hold.
*
* Ports, in order:
*   vdd    supply   1.7 .. 1.9 V
*   vss    supply   0 V
*   inp    in       input side of S1+ (after the bench's 200 ohm), 0.6 .. 1.2 V
*   inn    in       input side of S1-, 0.6 .. 1.2 V
*   bp     io       sampled side B+ (bottom plate of Cs+ 2 pF), 0.5 .. 1.3 V
*   bn     io       sampled side B-, 0.5 .. 1.3 V
*   s1     in       rail clock, 1 = track; its falling edge (~48.4 ns) opens S1
*   s1b    in       complement of s1
*   bhold  in       rail level, 1 = S1 bodies to vss; rises >= 1 ns after s1 falls, falls with s1 rising
*   wellp  io       isolated p-well of S1+ (its junction to the DNW is gaybo_switch_well)
*   welln  io       isolated p-well of S1-
*
* Budget (architecture.md, every corner): switch row (differential) >= 78 dBc (limit 72);
* Vgs and Vgd of every device <= 1.90 V (limit 1.98; ff_hot); Ron <= 50 ohm over 0.6 .. 1.2 V.
*
* Inner nodes, per side (suffix p for S1+, n for S1-):
*   gp     main-switch gate (boosted: vin + ~0.9 vdd in track, 0 in hold)
*   cbtp   boost-cap top plate (vdd in hold, gp in track)
*   cbbp   boost-cap bottom plate (vss in hold, vin in track)
*   kp     gate of the top-plate-to-gate pfet m8p (vdd in hold, cbbp in track)
*   dp     mid node of the cascoded gate pull-down
*   ck2, ck2b  shared clock doubler: ~1.8 vdd / vdd, gate of the top-plate chargers mcpp, mcpn
*   q2d, q2bd  doubler cap drivers (NOT s1, NOT s1b): fast fall, slow (~4-9 ns) rise
*   q2dm, q2bdm  inner node of each driver's pull-up (switch pfet, then poly resistor)
*
* Layout assumptions behind ad/as/pd/ps: 0.29 um for an inner (shared) diffusion strip,
* 0.36 um for an edge strip. The main switch is four 5 um fingers with B on the two inner
* drains (small B-side diffusion), the input on the three sources.
* Gate-voltage accounting (boost share): Cg(m1) ~ 20*0.15*8.5 fF + overlaps ~ 40 fF, plus m9,
* m8, mt and wiring on gp; top-plate well and junctions. With Cb = 1 pF the gate gets about
* Cb/(Cb+Cpar) ~ 0.95 of vdd (seen: Vgs 1.71 V at tt 1.8 V, 1.62 V at ss_cold 1.7 V).
* Turn-off order: s1 falls, the cascoded pull-down drops gp (m1p, m9p, mtp open), s1b pulls the
* bottom plate to vss; the top plate is charged by an nfet on a doubled clock, so no device has
* its gate on gp against the top plate (a pfet charger there saw 2.05 V at tt, failures note).
* Power-up and static phases (cal: s1 = 0, s1b = bhold = 1 for us): the doubler caps rise
* with vdd and stay uncharged, so ck2 sits near vdd (not 2 vdd) and the boost caps only reach
* ck2 - Vt. With caps driven straight from s1/s1b, the first edges after such a phase gave
* ck2 ~0.1 vdd under ck2b ~2 vdd (mq2 2.6 V) and ck2 at 2 vdd over a half-charged top plate
* (mcpp 2.1 V), failures note. Hence: doubled swing cut to ~0.8 vdd, ck2/ck2b clamped to
* >= vdd - Vt, and each doubler cap driven by an inverter that falls fast and rises slowly,
* so every rise of ck2 or ck2b is followed by the node it charges (mcpp/mq2 act as followers).

.subckt gaybo_switch_pair vdd vss inp inn bp bn s1 s1b bhold wellp welln

*---------------------------------------------------------------- S1+ ----
* main switch, in the isolated p-well wellp
* W/L 20/0.15: Ron ~ 1/(k' W/L Vov) ~ 40 ohm with Vov ~ 1 V (seen: 39 ohm tt, 37 ohm ss_cold), < 50 ohm budget
xm1p bp gp inp wellp sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=5.05 pd=1.16 ps=12.0
* body tie in track (inside the well): 2/0.15, ~0.5 kohm against ~45 fF of well and junctions: 25 ps
xmtp wellp gp inp wellp sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
* body to vss in hold (outside the well, gated by bhold): 1/0.15 pulls ~50 fF down in < 1 ns
xmhp wellp bhold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72

* boost capacitor: 22 x 22 um MIM ~ 1 pF, 16x the gate load; bottom plate (c1, met3) on the driven cbbp
xcbp cbtp cbbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* bottom plate to input in track: 2/0.15, Vgs ~ vdd with body effect; settles cbbp in ~0.1 ns
xm9p cbbp gp inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
* bottom plate to input at turn-on, before the boosted gate opens m9p: 2/0.15, gate s1; holds cbbp
* near vin while the gate charge leaves the cap, so cbbp never undershoots below vss (Vgs of mkp)
xm9sp cbbp s1 inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
* bottom plate to vss in hold: 4/0.15, drops cbbp (and so cbtp) with the gate at turn-off
xmcnp cbbp s1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.44 as=1.44 pd=8.72 ps=8.72
* top plate to vdd in hold: nfet gated by the doubled clock ck2 (1.8 vdd in hold, vdd in track), so no
* gate sees the top plate against vss at turn-off; 2/0.15 refills ~0.2 pC in a few ns
xmcpp cbtp ck2 vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
* top plate to gate in track: 2/0.15 charges ~60 fF by ~1.6 V in < 1 ns; well on cbtp
xm8p gp kp cbtp cbtp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72

* gate of m8p (kp): low (= cbbp) in track, high (= vdd) in hold
* kick: s1 pulls kp to the bottom plate at turn-on (vss, then vin); 1/0.15 opens m8p within ~0.2 ns
xmkp kp s1 cbbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
* follower: the boosted gate keeps kp at cbbp when vin > vdd - Vth (keeps |Vgs| of m8p at the boost)
xmfp kp gp cbbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
* kp to vdd at turn-off and in hold: 3/0.15 turns m8p off quickly as s1 falls (ff_hot switch
* row 79.5 dBc against 77.5 with 1/0.15); the s1 rising edge still lifts kp ~25 mV above vdd
xm6p kp s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=1.08 as=1.08 pd=6.72 ps=6.72

* cascoded gate pull-down: m7p (gate vdd) keeps m10p's Vds below vdd while gp is boosted
* 4/0.15 each: ~1 mA pulls ~80 fF from 3 V to below Vth in ~0.3 ns, a short, input-independent edge
xm7p gp vdd dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.44 as=1.16 pd=8.72 ps=0.58
xm10p dp s1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.44 pd=0.58 ps=8.72

*------------------------------------------------ clock doubler (shared) ----
* ck2 = vdd in track, ~1.8 vdd in hold; ck2b the opposite. Cross-coupled nfets recharge each
* node to vdd while its cap's bottom is low; no gate-source or gate-drain exceeds ~0.85 vdd
* in steady state (seen 1.58 V at ff_hot through power-up and the first edges).
* 7 x 7 um MIM ~100 fF: the pump cap
xcq2 ck2 q2d sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcq2b ck2b q2bd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 3 x 3 um MIM ~20 fF to vss: divides the doubled swing to ~0.8 vdd (ck2 hold 3.41 V at
* ff_hot 1.9 V, 3.05 V at ss_cold 1.7 V), still >= vdd + Vt(body) + 0.4 V for mcp and mq2
xcd2 ck2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcd2b ck2b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* 0.5/0.15: recharges ~0.12 pF by a few 10 mV per period, small junction load
xmq2 ck2 ck2b vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.18 pd=1.72 ps=1.72
xmq2b ck2b ck2 vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.18 pd=1.72 ps=1.72
* clamps, diode-connected from vdd: hold ck2, ck2b >= vdd - Vt through power-up and a long
* static phase, and catch ck2's first fall after it (ck2 >= 0.84 V at ff_hot instead of
* 0.15 V); 2/0.15 sinks the ~0.2 mA of the driver's 0.42 um pull-down. Off (Vgs = vdd - ck2
* < 0) in normal operation.
xmcl2 vdd vdd ck2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xmcl2b vdd vdd ck2b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
* cap drivers q2d = NOT s1 (was s1b), q2bd = NOT s1b (was s1). Pull-down 0.42/0.15: the cap
* bottom falls in ~0.1 ns (ck2 drops at track start, so mcpp is off before the boost cap
* rises; ~0.3 ns when the clamp holds ck2 at the first edge after a static phase). Pull-up:
* 0.42/0.15 switch, then res_high_po 0.35 x 100 um (10x the ~10 kohm 0.35 x 10 um of
* gaybo_clkgen; no gate, so nothing to overstress and no clock kick through a gate, failures
* note): the bottom rises in ~5.6 ns (10-90 %, tt; 3.6 ns
* ff_hot, 9.3 ns ss_cold) into the ~15 fF that the floating top leaves it, well inside the
* 48-50 ns phases, so ck2 rises slowly in hold and mcpp charges the top plate as a follower,
* and ck2b rises slowly in track and mq2 recharges ck2 as a follower. Gates see s1 or s1b
* and nodes within the rails (q2dm ~50 mV above vdd after s1 rises, q2bd dips ~0.4 V below
* vss at the first edge after a static phase, ff_hot).
xmq2dn q2d s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
xmq2dp q2dm s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
xrq2d q2dm q2d vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1
xmq2bdn q2bd s1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
xmq2bdp q2bdm s1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
xrq2bd q2bdm q2bd vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1

*---------------------------------------------------------------- S1- ----
* mirror image of S1+, same sizes and reasons
xm1n bn gn inn welln sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=5.05 pd=1.16 ps=12.0
xmtn welln gn inn welln sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xmhn welln bhold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72

xcbn cbtn cbbn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xm9n cbbn gn inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xm9sn cbbn s1 inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xmcnn cbbn s1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.44 as=1.44 pd=8.72 ps=8.72
xmcpn cbtn ck2 vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xm8n gn kn cbtn cbtn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72

xmkn kn s1 cbbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xmfn kn gn cbbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.15 as=0.15 pd=1.56 ps=1.56
xm6n kn s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=1.08 as=1.08 pd=6.72 ps=6.72

xm7n gn vdd dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.44 as=1.16 pd=8.72 ps=0.58
xm10n dn s1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.44 pd=0.58 ps=8.72

.ends gaybo_switch_pair
