hold_ron: on-resistance of the hold-stage switches over their nodes' ranges (budgets S3 <= 300 ohm, S2, S2x, S4 <= 1 kohm at ss_cold)
* Each switch of spice/gaybo_th.spice alone, gate at {vdd} (complement at 0), one terminal
* swept over the node's range and the other held 1 mV below it: Ron = 1 mV / I.
*   S2, S2x: top plate at vcmi, 0.40 .. 0.60 V; S3: B to output, 0.50 .. 1.30 V;
*   S4: output to output, 0.50 .. 1.30 V (its worst case, both ends at one level).
* Prints the largest Ron of each over its range, in ohm.
.include spice/gaybo_th.spice
vdd vdd 0 {vdd}
vg g 0 {vdd}
vgb gb 0 0
va2 a2 0 0.5
vb2 b2 a2 -1m
xs2 a2 g b2 0 gaybo_th_s2
va3 a3 0 0.9
vb3 b3 a3 -1m
xs3 a3 b3 g gb vdd 0 gaybo_th_s3
va4 a4 0 0.9
vb4 b4 a4 -1m
xs4 a4 b4 g gb vdd 0 gaybo_th_s4
.control
dc va2 0.40 0.60 0.01
let ron_s2_ohm = vecmax(1e-3/abs(i(vb2)))
dc va3 0.50 1.30 0.01
let ron_s3_ohm = vecmax(1e-3/abs(i(vb3)))
dc va4 0.50 1.30 0.01
let ron_s4_ohm = vecmax(1e-3/abs(i(vb4)))
echo "ron_s2_ohm = $&dc1.ron_s2_ohm"
echo "ron_s3_ohm = $&dc2.ron_s3_ohm"
echo "ron_s4_ohm = $&ron_s4_ohm"
.endc
.end
