th_noise: differential output noise in hold, sampled kT/C plus OTA, from .noise (row th_noise, at 85 C)
* Two small-signal noise runs of the analog core (gaybo_th_core) with its clocks and FSM
* ports held at fixed levels, code 32:
*  1. track (ph1 high): the sampled part, the noise across the two sampling capacitors,
*     (v(B+) - v(T+)) - (v(B-) - v(T-)), integrated over 1 kHz .. 100 GHz; it is the charge
*     that the flip-around stage carries to the output with a gain of one.
*  2. hold (ph2 high): the OTA's closed-loop noise at outp - outn with its hold load, 1 kHz ..
*     100 GHz (all of it is sampled by the SAR converter).
* vn_uv = sqrt(sampled^2 + hold^2), in uV rms. No KLU (it breaks .noise).
* Fixtures, stated (none is in the product netlist):
*  - ecm: the switched-capacitor CMFB has no DC path, so an ideal, noiseless E-source drives
*    its control node to vbnr + 20 (output CM - vocm), closing the common-mode loop;
*  - egp, egn: the boost capacitors are open at DC, so S1's gates are held at vin + 0.9 vdd in
*    track (the boosted level) and at 0 in hold;
*  - rtp, rtn: 1 Gohm noiseless resistors from the top plates to vcmi give the floating top
*    plates their DC level in hold (S2 is off), adding no noise.
.include spice/gaybo_th.spice
.param trk=1
vdd vdd 0 {vdd}
iref vdd ibias 10u
vph1 ph1 0 {trk*vdd}
vph2 ph2 0 {(1-trk)*vdd}
vcal cal 0 0
vorst ota_rst 0 0
vcen cmp_en 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vsp sp 0 dc 0.9 ac 1
vsn sn 0 dc 0.9
rsp sp vinp 200
rsn sn vinn 200
x1 vdd 0 vinp vinn outp outn ph1 ph2 ibias cal ota_rst cmp_en cmp t5 t4 t3 t2 t1 t0 gaybo_th_core
clp outp 0 2p
cln outn 0 2p
ecm x1.cmfb 0 vol='v(x1.vbnr) + 20*(0.5*(v(outp) + v(outn)) - v(x1.vocm))'
egp x1.xsw.gp 0 vol='trk*(v(vinp) + 0.9*vdd)'
egn x1.xsw.gn 0 vol='trk*(v(vinn) + 0.9*vdd)'
rtp x1.tp x1.vcmi 1G noisy=0
rtn x1.tn x1.vcmi 1G noisy=0
* the sampled charge's voltage, differential (noiseless probe)
esmp vsmp 0 vol='v(x1.bp) - v(x1.tp) - v(x1.bn) + v(x1.tn)'
.control
noise v(vsmp) vsp dec 20 1k 100G
let vn_smp_uv = onoise_total * 1e6
set smp = "$&vn_smp_uv"
alterparam trk=0
reset
* the hold operating point: its output common mode must sit at vocm (the fixture's loop works)
op
let ocm_err_mv = (0.5*(v(outp) + v(outn)) - v(x1.vocm)) * 1000
echo "ocm_err_mv = $&ocm_err_mv"
if abs(ocm_err_mv) gt 20
  echo "ERROR: th_noise: hold operating point off vocm"
  quit 1
end
noise v(outp, outn) vsp dec 20 1k 100G
let vn_hold_uv = onoise_total * 1e6
let vn_uv = sqrt($smp^2 + vn_hold_uv^2)
echo "vn_smp_uv = $smp"
echo "vn_hold_uv = $&vn_hold_uv"
echo "vn_uv = $&vn_uv"
.endc
.end
