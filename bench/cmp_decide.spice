* cmp_decide: gaybo_comparator, 5 mV overdrive both signs at CM 0.9 V: decision time, polarity, kickback, idle current
* Inputs: ideal 0.9 V +/- 2.5 mV sources through 1 kohm onto 2 pF per side (the OTA outputs' hold load).
* clk: 20 ns period, evaluate in the second half; decisions -5 mV, +5 mV, -5 mV, then clk = 0.
vdd vdd 0 {vdd}
* differential step: +/- 2.5 mV per side, changed at the start of each precharge
vsp sp 0 pwl(0 0.8975 20n 0.8975 20.2n 0.9025 40n 0.9025 40.2n 0.8975)
vsn sn 0 pwl(0 0.9025 20n 0.9025 20.2n 0.8975 40n 0.8975 40.2n 0.9025)
rsp sp inp 1k
rsn sn inn 1k
cinp inp 0 2p
cinn inn 0 2p
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n 3)
xdut vdd 0 inp inn clk cmp gaybo_comparator
ccmp cmp 0 5f
.tran 5p 200n
.save v(inp) v(inn) v(sp) v(sn) v(clk) v(cmp) i(vdd) v(vdd)
.control
run
let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran tc2 when v(clk)=$&vh rise=2
meas tran tc3 when v(clk)=$&vh rise=3
meas tran tq2 when v(cmp)=$&vh rise=1 from=20n
meas tran tq3 when v(cmp)=$&vh fall=1 from=40n
meas tran c1 find v(cmp) at=19n
meas tran c2 find v(cmp) at=39n
meas tran c3 find v(cmp) at=59n
meas tran iidle avg i(vdd) from=100n to=200n
let kd = abs((v(inp)-v(inn))-(v(sp)-v(sn)))
let kc = abs(0.5*(v(inp)+v(inn))-0.5*(v(sp)+v(sn)))
* kick measured in the evaluation windows only (the 2 ns RC lag of each input step is not kick)
meas tran kd1 max kd from=10n to=20n
meas tran kd2 max kd from=30n to=40n
meas tran kd3 max kd from=50n to=60n
meas tran kc1 max kc from=10n to=20n
meas tran kc2 max kc from=30n to=40n
meas tran kc3 max kc from=50n to=60n
let kdmax = max(max(kd1, kd2), kd3)
let kcmax = max(max(kc1, kc2), kc3)
let t_rise_ns = (tq2-tc2)*1e9
let t_fall_ns = (tq3-tc3)*1e9
let t_dec_ns = max(t_rise_ns, t_fall_ns)
let pol_ok = (c1 lt vh) * (c2 gt vh) * (c3 lt vh)
let idle_na = abs(iidle)*1e9
let kick_diff_mv = kdmax*1e3
let kick_cm_mv = kcmax*1e3
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_dec_ns = $&t_dec_ns"
echo "polarity_ok = $&pol_ok"
echo "idle_na = $&idle_na"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
.endc
.end
