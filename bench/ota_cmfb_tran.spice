* ota_cmfb_tran: gaybo_ota with the real gaybo_cmfb from power-up (CMFB budget: output CM within
* 20 mV of vocm, settled < 2 us) and a closed-loop 0.6 V differential step for slew and settling.
* vdd ramps 0 -> vdd in 100 ns, the 10 uA bias currents start with it. 10 MHz clocks, 200 ps
* edges: c1 = ph1 high 0..48 ns, c2 = ph2 high 49..98 ns. Bench fixtures: ideal switches (sw)
* for the hold stage: in ph1 the outputs are shorted and the inputs sit at vcmi (Cs charged to
* the sampled value), in ph2 the flip-around closes: Cs 2 pF from each input to its output,
* 2 pF load a side. The input alternates between -0.3 V and +0.3 V differential (a 0.6 V step
* each hold), after 3 us.
vdd vdd 0 pwl(0 0 100n {vdd})
vocm vocm 0 pwl(0 0 100n {20/36*vdd})
ibp vbp 0 pwl(0 0 100n 10u)
ibn vdd vbnr pwl(0 0 100n 10u)
vcmi cmi 0 0.5
* clocks at the rail, and their complements
bc1 c1 0 v = v(vdd)*v(p1)
bc1b c1b 0 v = v(vdd)*(1 - v(p1))
bc2 c2 0 v = v(vdd)*v(p2)
bc2b c2b 0 v = v(vdd)*(1 - v(p2))
vp1 p1 0 pulse(1 0 47.8n 0.2n 0.2n 51.8n 100n)
vp2 p2 0 pulse(0 1 48.8n 0.2n 0.2n 49n 100n)
* sampled input: +/- 0.3 V each side around 0.9 V (+/- 0.6 V differential, full scale), after 3 us
* (held back at the outputs: a 0.6 V differential step from the reset at each hold)
vsig sg 0 pwl(0 0 3u 0 3.0001u 0.3 3.1u 0.3 3.1001u -0.3 3.2u -0.3)
bvp vip 0 v = 0.9 + v(sg)
bvn vin 0 v = 0.9 - v(sg)
x1 vdd 0 inp inn outp outn cmfb fp fn vbp vbnr gaybo_ota
x2 vdd 0 outp outn vocm vbnr cmfb c1 c1b c2 c2b gaybo_cmfb
* DAC at code 32, cal = 0 (its common-mode current is part of the product's sink load)
x3 vdd 0 fp fn vbp 0 vdd 0 0 0 0 0 gaybo_trimdac
* hold stage, ideal switches: ph1 -> B to vin, T to vcmi, outputs shorted; ph2 -> B to out
.model swm sw vt=0.5 vh=0 ron=100 roff=1e12
cs1 bp inp 2p
cs2 bn inn 2p
s1p bp vip p1 0 swm
s1n bn vin p1 0 swm
s2p inp cmi p1 0 swm
s2n inn cmi p1 0 swm
s4 outp outn p1 0 swm
s3p bp outp p2 0 swm
s3n bn outn p2 0 swm
clp outp 0 2p
cln outn 0 2p
.ic v(cmfb)=0 v(outp)=0 v(outn)=0
.control
save outp outn vocm cmfb vdd#branch
tran 0.05n 3.2u uic
let cm_err = (v(outp)+v(outn))/2 - v(vocm)
let vod = v(outp) - v(outn)
meas tran e05 find cm_err at=0.497u
meas tran e10 find cm_err at=0.997u
meas tran e15 find cm_err at=1.497u
meas tran cm_err_2us find cm_err at=1.997u
meas tran cm_err_3us find cm_err at=2.997u
meas tran vod_h1 find vod at=3.097u
meas tran vod_h1_40 find vod at=3.089u
meas tran vod_h2 find vod at=3.197u
meas tran vod_h2_40 find vod at=3.189u
let dvod = deriv(vod)
meas tran slew1 max dvod from=3.049u to=3.07u
meas tran slew2 min dvod from=3.149u to=3.17u
meas tran idd avg i(vdd) from=2.6u to=3u
let cm2_mv = cm_err_2us*1e3
let cm3_mv = cm_err_3us*1e3
let set1_mv = abs(vod_h1_40 - vod_h1)*1e3
let set2_mv = abs(vod_h2_40 - vod_h2)*1e3
let slew_vus = abs(slew1)/1e6
let slew2_vus = abs(slew2)/1e6
let idd_ua = -idd*1e6
echo "cm_err_2us_mv = $&cm2_mv"
echo "cm_err_3us_mv = $&cm3_mv"
echo "settle_err_mv = $&set1_mv"
echo "slew_vus = $&slew_vus"
echo "slew_neg_vus = $&slew2_vus"
echo "idd_tran_ua = $&idd_ua"
.endc
