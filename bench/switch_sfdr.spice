* switch_sfdr: gaybo_switch_pair samples a full-scale 4.84375 MHz differential input onto 2 pF MIM per side at 10 MS/s; SFDR of v(B+)-v(B-) over 64 held samples (row switch_sfdr >= 72 dBc)
* Bench fixture: 200 ohm per side, 2 pF cap_mim_m3_1 per side from B to vss, ideal clocks
* with 200 ps edges. ph1 and ph2 are phase references only (not connected to the pair).
* The run starts from the operating point in hold (0 .. 99.8 ns), so the boost caps start
* charged; from 100 ns on, each period: s1 high 100 .. 148.4 ns (falls 148.2-148.4: the
* sampling instant), bhold rises 149.4-149.6 and falls with s1 rising at 199.8-200 ns;
* ph1 high 100 .. 148 ns, ph2 high 149 .. 198 ns. The held value is read at 97 ns of a period.
* Timing: 3 periods of lead-in, then 64 samples at 397 ns + k*100 ns.

vdd vdd 0 {vdd}
vss vss 0 0

* input: 0.9 V +/- 0.3 V per side, opposite phase, 31/64 x 10 MHz, through 200 ohm
vsp sp 0 sin(0.9 0.3 4.84375meg 0 0 0)
vsn sn 0 sin(0.9 0.3 4.84375meg 0 0 180)
rsp sp inp 200
rsn sn inn 200

* clocks: PULSE(v1 v2 delay rise fall width period)
vs1    s1    0 pulse(0 {vdd} 99.8n 0.2n 0.2n 48.2n 100n)
vs1b   s1b   0 pulse({vdd} 0 99.8n 0.2n 0.2n 48.2n 100n)
vbhold bhold 0 pulse({vdd} 0 99.8n 0.2n 0.2n 49.4n 100n)
vph1   ph1   0 pulse(0 {vdd} 99.8n 0.2n 0.2n 47.8n 100n)
vph2   ph2   0 pulse({vdd} 0 98n 0.2n 0.2n 50.6n 100n)

x1 vdd vss inp inn bp bn s1 s1b bhold wellp welln gaybo_switch_pair
x2 vdd wellp welln gaybo_switch_well

* sampling capacitors, 2 pF MIM per side (31.5 x 31.5 um gave 2.003 pF at tt), as in gaybo_th
xcsp bp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcsn bn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.save v(bp) v(bn) v(ph1) v(ph2) v(vdd) v(inp) v(inn) v(sp) v(sn)

* tolerances: at ngspice's defaults the samples carry ~1e-3 relative error, and SFDR read 2.5 dB
* (tt) to 12 dB (ss_cold) high; reltol 1e-5 agrees with 1e-6 within 0.1 dB at tt
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
* t_first = 300 ns lead-in + 97 ns; t_last = t_first + 6.3 us
.tran 100n 6.697u 397n 0.1n

.control
set specwindow=none
run
if length(time) < 1000
  echo "ERROR: the transient did not run"
  quit 1
end
* (the pair's gate-source and gate-drain voltages are judged in the whole circuit: th_sfdr and
* th_ready print vgs_max_v over every device of the pair, from bench/vgs_devices.spice)

* ---- pin kicks, for information: the largest excursion of each pin from its source within
* 4 ns after s1 falls (148.2 ns + k*100 ns, turn-off) and after s1 rises (199.8 ns + k*100 ns,
* turn-on, when B still holds the last sample), in mV
let tk = time - 148.2e-9
let offwin = (tk - 100e-9*floor(tk/100e-9)) lt 4e-9
let tk = time - 199.8e-9
let onwin = (tk - 100e-9*floor(tk/100e-9)) lt 4e-9
let kp = (v(inp) - v(sp)) * offwin
let kn = (v(inn) - v(sn)) * offwin
let kpo = (v(inp) - v(sp)) * onwin
let kno = (v(inn) - v(sn)) * onwin
let kick_p_mv = 1e3 * vecmax(kp)
if abs(vecmin(kp)) gt vecmax(kp)
  let kick_p_mv = 1e3 * vecmin(kp)
end
echo "kick_p_mv = $&kick_p_mv"
let kick_n_mv = 1e3 * vecmax(kn)
if abs(vecmin(kn)) gt vecmax(kn)
  let kick_n_mv = 1e3 * vecmin(kn)
end
echo "kick_n_mv = $&kick_n_mv"
let kick_on_p_mv = 1e3 * vecmax(kpo)
if abs(vecmin(kpo)) gt vecmax(kpo)
  let kick_on_p_mv = 1e3 * vecmin(kpo)
end
echo "kick_on_p_mv = $&kick_on_p_mv"
let kick_on_n_mv = 1e3 * vecmax(kno)
if abs(vecmin(kno)) gt vecmax(kno)
  let kick_on_n_mv = 1e3 * vecmin(kno)
end
echo "kick_on_n_mv = $&kick_on_n_mv"

* ---- 64 held samples at 397 ns + k*100 ns (read in hold, 1 ns before ph2 ends)
let vd = v(bp) - v(bn)
let bpse = v(bp)
let hold = v(ph2)/v(vdd)
let track = v(ph1)/v(vdd)
linearize vd bpse hold track
if length(vd) <> 64
  echo "ERROR: linearize gave $&length(vd) samples, not 64"
  quit 1
end
if vecmin(hold) < 0.99
  echo "ERROR: a sample was not read in hold"
  quit 1
end
wrdata switch_sfdr.rec vd track hold
fft vd bpse
wrdata switch_sfdr.spec mag(vd)

* ---- single-ended HD2 of B+ for information (the pair cancels it differentially); SFDR, HD2, HD3
* of the differential record come from meas/sfdr.tcl (the bench's post)
let mse = mag(bpse)
let sehd2 = db(mse[2]) - db(mse[31])
echo "se_hd2_db = $&sehd2"
.endc
.end
