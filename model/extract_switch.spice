extract_switch: on-conductance of each side of gaybo_switch_pair against its input level, in track
* After two periods of lead-in, which charge the boost caps, each period k (k = 0 .. 12) holds both inputs at a DC level, inp at 0.6 + 0.05 k V and inn at
* 1.8 V less that, set in hold; in the track that follows, +50 uA and then -50 uA are forced into
* B of each side. Ron is the change of v(B) - v(in) over the change of current, read at the end of
* each half, so the square-law term of the channel cancels.
* Bench fixtures: ideal clocks with 200 ps edges as in switch_sfdr, ideal level sources (no 200 ohm:
* the model adds the source resistance itself), ideal current sources.

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
vinp inp 0 pwl(0 0.6
+ 350n 0.60 350.2n 0.65 450n 0.65 450.2n 0.70 550n 0.70 550.2n 0.75 650n 0.75 650.2n 0.80
+ 750n 0.80 750.2n 0.85 850n 0.85 850.2n 0.90 950n 0.90 950.2n 0.95 1050n 0.95 1050.2n 1.00
+ 1150n 1.00 1150.2n 1.05 1250n 1.05 1250.2n 1.10 1350n 1.10 1350.2n 1.15 1450n 1.15 1450.2n 1.20)
binn inn 0 v = {vdd} - v(inp)
vs1    s1    0 pulse(0 {vdd} 99.8n 0.2n 0.2n 48.2n 100n)
vs1b   s1b   0 pulse({vdd} 0 99.8n 0.2n 0.2n 48.2n 100n)
vbhold bhold 0 pulse({vdd} 0 99.8n 0.2n 0.2n 49.4n 100n)
* +50 uA from 5 to 24 ns into track, -50 uA from 26 to 45 ns
iip 0 bp pulse(-50u 50u 104n 0.5n 0.5n 20.5n 100n)
iin 0 bn pulse(-50u 50u 104n 0.5n 0.5n 20.5n 100n)

* DUT
x1 vdd vss inp inn bp bn s1 s1b bhold wellp welln gaybo_switch_pair
x2 vdd wellp welln gaybo_switch_well

* LOAD
xcsp bp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcsn bn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.tran 1n 1.6u 0 0.05n
.control
save v(bp) v(bn) v(inp) v(inn)
run
let dp = v(bp) - v(inp)
let dn = v(bn) - v(inn)
linearize dp dn
wrdata extract_switch.rec dp dn
.endc
.end
