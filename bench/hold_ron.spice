hold_ron: on-resistance of the hold-stage switches over their nodes' ranges (budgets S3 <= 300 ohm, S2, S2x, S4 <= 1 kohm at ss_cold)
* Each switch of gaybo_hold_network on alone in its own copy of the leaf, gate at {vdd}
* (complement at 0), one terminal swept over the node's range and the other held 1 mV below it:
* Ron = 1 mV / I.
*   S2: top plate at vcmi, 0.40 .. 0.60 V (both top plates driven together, so S2x carries
*   nothing; the current is both S2s'); S2x: top plate to top plate, 0.40 .. 0.60 V, S2 off;
*   S3: B to output, 0.50 .. 1.30 V; S4: output to output, 0.50 .. 1.30 V (its worst case,
*   both ends at one level).
* Prints the largest Ron of each over its range, in ohm.
.include spice/gaybo_th.spice

* SOURCES
vdd vdd 0 {vdd}
vg g 0 {vdd}
vgb gb 0 0
vbq bq 0 0.9
vcq cq 0 0.9

* DUT
* S2 on: top plates at a2, vcmi at b2
va2 a2 0 0.5
vb2 b2 a2 -1m
xh2 vdd 0 a2 a2 bq bq cq cq b2 g 0 vdd 0 vdd gaybo_hold_network
* S2x: the same gate drives S2x too; with vcmi left at the top plates' mean, S2's two
* currents cancel and the source across the top plates reads S2x in parallel with S2 + S2
va2x a2x 0 0.5
vb2x b2x a2x -1m
bm2x m2x 0 v = 0.5*(v(a2x) + v(b2x))
xh2x vdd 0 a2x b2x bq bq cq cq m2x g 0 vdd 0 vdd gaybo_hold_network
* S3 on: bp at a3, outp at b3 (the n side's S3 from bq to cq carries nothing)
va3 a3 0 0.9
vb3 b3 a3 -1m
xh3 vdd 0 cq cq a3 bq b3 bq cq 0 g gb 0 vdd gaybo_hold_network
* S4 on: outp at a4, outn at b4
va4 a4 0 0.9
vb4 b4 a4 -1m
xh4 vdd 0 cq cq bq bq a4 b4 cq 0 0 vdd g gb gaybo_hold_network

.control
dc va2 0.40 0.60 0.01
let ron_s2_ohm = vecmax(2*1e-3/abs(i(vb2)))
dc va2x 0.40 0.60 0.01
* S2x || (S2 + S2): Ron_x = 1 / (1/Rp - 1/(2 Rs2)) with Rs2 at the same level
let ron_s2x_ohm = vecmax(1/(abs(i(vb2x))/1e-3 - abs(dc1.i(vb2))/(2*2e-3)))
dc va3 0.50 1.30 0.01
let ron_s3_ohm = vecmax(1e-3/abs(i(vb3)))
dc va4 0.50 1.30 0.01
let ron_s4_ohm = vecmax(1e-3/abs(i(vb4)))
echo "ron_s2_ohm = $&dc1.ron_s2_ohm"
echo "ron_s2x_ohm = $&dc2.ron_s2x_ohm"
echo "ron_s3_ohm = $&dc3.ron_s3_ohm"
echo "ron_s4_ohm = $&ron_s4_ohm"
.endc
.end
