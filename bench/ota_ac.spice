* ota_ac: gaybo_ota open-loop gain, GBW and loop phase margin with the flip-around hold load
* (budgets: A0 >= 70 dB, >= 60 dB at +/-0.6 V diff, GBW >= 60 MHz; row hold_pm >= 60 deg)
* Load per side: 2 pF (SAR/bench) + 0.3 pF (CMFB) + Cs 2 pF in series with 0.35 pF (OTA input and
* top plate), beta = 2/2.35 = 0.85. Bench fixtures (not in the product netlist): an ideal CM loop
* on cmfb (the SC CMFB has no DC solution) and a DC servo (1 GH choke) holding v(outp,outn) at vt.
* idd_ua is the OTA's supply current with the trim DAC's.
vdd vdd 0 {vdd}
vocm vocm 0 {20/36*vdd}
ibp vbp 0 10u
ibn vdd vbnr 10u
vcmi cmi 0 0.5
vac ac 0 dc 0 ac 1
vt vt 0 0
bcm cmfb 0 v = v(vbnr) + 20*((v(outp)+v(outn))/2 - v(vocm))
esv s0 0 vol = 'v(outp) - v(outn) - v(vt)'
lsv s0 s1 1e9
rsv s1 0 1
bip inp 0 v = v(cmi) + 0.5*v(s1) + 0.5*v(ac)
bin inn 0 v = v(cmi) - 0.5*v(s1) - 0.5*v(ac)
x1 vdd 0 inp inn outp outn cmfb fp fn vbp vbnr gaybo_ota
* the trim DAC on the folding nodes at code 32, cal = 0, as in hold
x3 vdd 0 fp fn vbp 0 vdd 0 0 0 0 0 gaybo_trimdac
clp outp 0 2.3p
cln outn 0 2.3p
csp outp tp 2p
ctp tp 0 0.65p
rtp tp 0 1g
csn outn tn 2p
ctn tn 0 0.65p
rtn tn 0 1g
.control
save outp outn vdd#branch
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"
ac dec 40 10 2g
let a = (v(outn) - v(outp))
let adb = db(a)
let lg = a*2/2.65
let lgdb = db(lg)
let ph = 180/PI*cph(a)
meas ac a0_db find adb at=10
meas ac gbw_hz when adb=0 fall=1
meas ac f1 when lgdb=0 fall=1
meas ac ph1 find ph at=f1
let pm = 180 + ph1
let gbw_mhz = gbw_hz/1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm"
alter vt dc=0.6
ac dec 10 10 100
let adbp = db(v(outn)-v(outp))
meas ac a_p06_db find adbp at=10
echo "a_p06_db = $&a_p06_db"
alter vt dc=-0.6
ac dec 10 10 100
let adbm = db(v(outn)-v(outp))
meas ac a_m06_db find adbm at=10
echo "a_m06_db = $&a_m06_db"
.endc
