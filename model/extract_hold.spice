extract_hold: slew rate and closed-loop time constant of the flip-around hold stage, from full-scale holds
* gaybo_ota and gaybo_cmfb with the product's hold-stage switches (S2, S2x, S3, S4 of
* spice/gaybo_th.spice) on gaybo_clkgen's phases, 2 pF MIM per side and 2 pF a side of load. Each track charges Cs to
* +0.6 or -0.6 V differential, in turn; each hold starts from the shorted outputs. After 2.3 us,
* while the CMFB settles, the slew rate is the largest |d(outp - outn)/dt| of two holds from 2 ns
* in (S3's charge sharing is over by then), and the time constant is the third hold's tail from
* 10 mV to 0.1 mV of error.
* The fall rate of p1e, S2's gate, is printed for the sampling-time error.
* Bench fixtures: ideal 10 uA biases, vcmi and vocm at the divider's ratios, ideal ph1 and ph2
* with 200 ps edges, and a 40 ohm conductance for S1 that follows s1.

* SOURCES
vdd vdd 0 {vdd}
vocm vocm 0 {20/36*vdd}
vcmi cmi 0 {10/36*vdd}
ibp vbp 0 10u
ibn vdd vbnr 10u
vph1 ph1 0 pulse(0 {vdd} 0 0.2n 0.2n 47.8n 100n)
vph2 ph2 0 pulse(0 {vdd} 49n 0.2n 0.2n 48.8n 100n)
vsig sg 0 pulse(0.3 -0.3 98.5n 0.2n 0.2n 99.8n 200n)
bvp vip 0 v = 0.9 + v(sg)
bvn vin 0 v = 0.9 - v(sg)

* DUT
xclk vdd 0 ph1 ph2 0 0 0 s1 s1b bhold p1e p2 p2b s4 s4b c1 c1b c2 c2b cmpclk gaybo_clkgen
x1 vdd 0 tp tn outp outn cmfb fp fn vbp vbnr gaybo_ota
x2 vdd 0 outp outn vocm vbnr cmfb c1 c1b c2 c2b gaybo_cmfb
x3 vdd 0 fp fn vbp 0 vdd 0 0 0 0 0 gaybo_trimdac
* S1: 40 ohm, its conductance following s1's edge
bs1p vip bp i = (v(vip) - v(bp))/40*v(s1)/{vdd}
bs1n vin bn i = (v(vin) - v(bn))/40*v(s1)/{vdd}
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xs2p tp p1e cmi 0 gaybo_th_s2
xs2n tn p1e cmi 0 gaybo_th_s2
xs2x tp p1e tn 0 gaybo_th_s2
xs3p bp outp p2 p2b vdd 0 gaybo_th_s3
xs3n bn outn p2 p2b vdd 0 gaybo_th_s3
xs4 outp outn s4 s4b vdd 0 gaybo_th_s4

* LOAD
clp outp 0 2p
cln outn 0 2p

.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.tran 0.05n 2.598u 2.3u 0.05n
.control
save outp outn p1e
run
let vo = v(outp) - v(outn)
let dvo = abs(deriv(vo))
meas tran slew_a max dvo from=2.351u to=2.397u
meas tran slew_b max dvo from=2.451u to=2.497u
meas tran vo_end find vo at=2.597u
let err = abs(vo - vo_end)
meas tran t1 when err=10m fall=last from=2.549u to=2.597u
meas tran t2 when err=0.1m fall=last from=2.549u to=2.597u
meas tran vo_40 find vo at=2.589u
let slew = 0.5*(slew_a + slew_b)/1e9
let tau = (t2 - t1)/ln(100)*1e9
let err40 = vo_40 - vo_end
let dp1e = deriv(v(p1e))
meas tran p1e_fall min dp1e from=2.54u to=2.55u
let p1e_rate = -p1e_fall/1e9
echo "hold slew_v_ns = $&slew"
echo "hold p1e_fall_v_ns = $&p1e_rate"
echo "hold tau_ns = $&tau"
echo "hold vo_end = $&vo_end"
echo "hold err_40ns = $&err40"
.endc
.end
