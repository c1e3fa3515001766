extract_pedestal: held pedestal of each side of gaybo_switch_pair against its input level, S1 opening onto 2 pF
* The pair as switch_sfdr holds it: 200 ohm per side, a 2 pF MIM from each B to vss, S1 opening
* at 48.2-48.4 ns and bhold rising 1 ns later. After two periods of lead-in, which charge the
* boost caps, the track from (k + 3) x 100 ns (k = 0 .. 12) takes inp at 0.6 + 0.05 k V and
* inn at 1.8 V less that, set in the hold before; B is read 97 ns into that period, where
* switch_sfdr reads it.
* v(B) - v(in) is the pedestal (extract_pedestal.rec). The gate-source voltage of each main
* switch 40 ns into track is recorded beside it.
* An AC run at the operating point (hold) gives B's capacitance to ground, load included, and
* the load's alone: the pedestal's charge scales with the former.
* Bench fixtures: ideal clocks with 200 ps edges and ideal level sources, as in switch_sfdr;
* ideal AC current sources (zero in the transient).

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
vlp lp 0 pwl(0 0.6
+ 398.5n 0.60 398.7n 0.65 498.5n 0.65 498.7n 0.70 598.5n 0.70 598.7n 0.75 698.5n 0.75 698.7n 0.80
+ 798.5n 0.80 798.7n 0.85 898.5n 0.85 898.7n 0.90 998.5n 0.90 998.7n 0.95 1098.5n 0.95 1098.7n 1.00
+ 1198.5n 1.00 1198.7n 1.05 1298.5n 1.05 1298.7n 1.10 1398.5n 1.10 1398.7n 1.15 1498.5n 1.15 1498.7n 1.20)
blnn ln 0 v = 1.8 - v(lp)
rsp lp inp 200
rsn ln inn 200
vs1    s1    0 pulse(0 {vdd} 99.8n 0.2n 0.2n 48.2n 100n)
vs1b   s1b   0 pulse({vdd} 0 99.8n 0.2n 0.2n 48.2n 100n)
vbhold bhold 0 pulse({vdd} 0 99.8n 0.2n 0.2n 49.4n 100n)
iacb 0 bp dc 0 ac 1
iacl 0 lref dc 0 ac 1

* DUT
x1 vdd vss inp inn bp bn s1 s1b bhold wellp welln gaybo_switch_pair
x2 vdd wellp welln gaybo_switch_well

* LOAD
xcsp bp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcsn bn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* the load alone, for its value at the corner
xcref lref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* reltol 1e-6: at ss_cold the pedestal's cubic is under a microvolt, and at 1e-5 its HD3 read
* 6 dB low
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
save v(bp) v(bn) v(inp) v(inn) v(lp) v(ln) v(lref) v(x1.gp) v(x1.gn)
op
ac lin 1 1meg 1meg
let cb = imag(1 / v(bp)) / (2*pi*1meg)
let cl = imag(1 / v(lref)) / (2*pi*1meg)
echo "pedestal cb_f = $&cb"
echo "pedestal cload_f = $&cl"
tran 0.1n 1.7u 0 0.05n
let pp = v(bp) - v(lp)
let pn = v(bn) - v(ln)
let gsp = v(x1.gp) - v(inp)
let gsn = v(x1.gn) - v(inn)
linearize pp pn gsp gsn
wrdata extract_pedestal.rec pp pn gsp gsn
.endc
.end
