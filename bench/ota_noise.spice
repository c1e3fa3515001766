* ota_noise: gaybo_ota output noise in hold (budget: <= 140 uV rms differential with flicker)
* Hold configuration: Cs 2 pF from each input to its output (flip-around), 2 pF + 0.15 pF (CMFB
* sense cap) load a side. Bench fixtures, noiseless: the inputs' DC path to vcmi (1 Gohm,
* noisy=0; pole ~60 Hz) and an ideal CM loop on cmfb (the SC CMFB has no DC solution).
* Integrated 10 kHz .. 10 GHz (the hold lasts 49 ns; flicker below 10 kHz is taken out by the
* reset of every period, to first order).
vdd vdd 0 {vdd}
vocm vocm 0 {20/36*vdd}
ibp vbp 0 10u
ibn vdd vbnr 10u
vcmi cmi 0 dc 0.5 ac 1
bcm cmfb 0 v = v(vbnr) + 20*((v(outp)+v(outn))/2 - v(vocm))
x1 vdd 0 inp inn outp outn cmfb fp fn vbp vbnr gaybo_ota
* the trim DAC on the folding nodes at code 32, cal = 0, as in hold
x3 vdd 0 fp fn vbp 0 vdd 0 0 0 0 0 gaybo_trimdac
csp inp outp 2p
csn inn outn 2p
rbp inp cmi 1g noisy=0
rbn inn cmi 1g noisy=0
clp outp 0 2.15p
cln outn 0 2.15p
.control
noise v(outp,outn) vcmi dec 20 1e4 1e10
setplot noise1
let p2 = integ(onoise_spectrum*onoise_spectrum)
let vn_uv = sqrt(p2[length(p2)-1])*1e6
echo "vn_uv = $&vn_uv"
setplot noise2
print onoise_total
.endc
