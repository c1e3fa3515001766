extract_ota: static curve of gaybo_ota (the input it needs to hold each differential output), its input capacitance with the top-plate switches, and Cs
* A DC servo (1 GH choke) drives the differential input so that v(outp) - v(outn) equals vt,
* swept from -0.72 to 0.72 V: the servo's output is the input the OTA needs at that output, offset
* included. The trim DAC sits at code 32 with cal = 0, as in hold.
* Top plate: the OTA input, S2 to vcmi on each side and S2x across, all off as in hold; its
* capacitance per side is read by AC at 1 MHz with the inputs driven differentially. Also read:
* Cs, the capacitance of B in track, S2's on-resistance at vcmi, and cmfb at the operating point.
* Bench fixtures: an ideal common-mode loop on cmfb (the SC CMFB has no DC solution), the DC servo,
* ideal ammeters, and ideal 10 uA bias currents with vcmi and vocm at the divider's ratios: with
* gaybo_bias in place the sweep jumped to a second solution with the OTA dead at some points.

* SOURCES
vdd vdd 0 {vdd}
vocm vocm 0 {20/36*vdd}
vcmi cmi 0 {10/36*vdd}
ibp vbp 0 10u
ibn vdd vbnr 10u
vac ac 0 dc 0 ac 1
vt vt 0 0
vp1e p1e 0 0
bcm cmfb 0 v = v(vbnr) + 20*((v(outp)+v(outn))/2 - v(vocm))
esv s0 0 vol = 'v(outp) - v(outn) - v(vt)'
lsv s0 s1 1e9
rsv s1 0 1
bip ip 0 v = v(cmi) + 0.5*v(s1) + 0.5*v(ac)
bin in 0 v = v(cmi) - 0.5*v(s1) - 0.5*v(ac)
vmp ip tp 0
vmn in tn 0

* DUT
x1 vdd 0 tp tn outp outn cmfb fp fn vbp vbnr gaybo_ota
x3 vdd 0 fp fn vbp 0 vdd 0 0 0 0 0 gaybo_trimdac
* the hold network with every switch off; each B follows its top plate, so Cs carries no
* current and the top plate's reading is the OTA's input, S2, S2x and the wiring
xh1 vdd 0 tp tn bfp bfn vocm vocm cmi p1e 0 vdd 0 vdd gaybo_hold_network
bbfp bfp 0 v = v(tp)
bbfn bfn 0 v = v(tn)

* LOAD
* 2 pF (next stage) + 0.3 pF (CMFB) a side
clp outp 0 2.3p
cln outn 0 2.3p

* B in track: Cs to the top plate at vcmi, S3 off to the output at vocm, the wire; both sides
* driven together. Cs is the current that B's swing puts into the held top plates.
vbb bb 0 dc 0.9 ac 1
vt3 t3 0 {10/36*vdd}
xh3 vdd 0 t3 t3 bb bb vocm vocm cmi 0 0 vdd 0 vdd gaybo_hold_network
cwb bb 0 12f

* S2 on at vcmi, 1 mV across: both top plates at vcmi (S2x carries nothing), vcmi 1 mV below
vg2 g2 0 {vdd}
vb2 b2 cmi -1m
xh4 vdd 0 cmi cmi b4 b4 vocm vocm b2 g2 0 vdd 0 vdd gaybo_hold_network
vb4 b4 0 0.9

.control
save v(s1) v(cmfb) i(vmp) i(vmn) i(vt3) i(vbb) i(vb2)
dc vt -0.72 0.72 0.01
let vin_ota = v(s1)
wrdata extract_ota_dc.rec vin_ota
alter vt dc = 0
op
let ron_s2 = 2 * 1m / abs(i(vb2))
let cmfb0 = v(cmfb)
ac lin 1 1meg 1meg
let ct = imag(i(vmp)) / (2*pi*1meg) / 0.5
let cs = imag(i(vt3)) / (2*pi*1meg) / 2
let cb = -imag(i(vbb)) / (2*pi*1meg) / 2
echo "ota ct_f = $&ct"
echo "ota cs_f = $&cs"
echo "ota cb_f = $&cb"
echo "ota ron_s2_ohm = $&op1.ron_s2"
echo "ota cmfb_v = $&op1.cmfb0"
.endc
.end
