* sine_record: a known held record for the measurement tests. A 0.6 V sine at 31/64 x 10 MHz
* plus a third harmonic at -60 dBc (0.6 mV), read at 97 ns of each 100 ns period, written as a
* bench writes it (linearize, wrdata, fft). Plain ngspice, no kit; run as
*   ngspice -b -D swap=0|1 sine_record.spice   (swap=1 exchanges the two clock phases)
.param vdd=1.8
.param swapph=0
vdd vdd 0 {vdd}
v1 a 0 sin(0 0.6 4.84375e6)
v3 b a sin(0 0.6e-3 14.53125e6)
r1 b 0 1k
* ph1 track 0..48 ns, ph2 hold 49..98 ns; with swap=1 the sources are exchanged
vph1 pa 0 pulse(0 {vdd} 0 0.2n 0.2n 47.8n 100n)
vph2 pb 0 pulse(0 {vdd} 49n 0.2n 0.2n 48.8n 100n)
eph1 ph1 0 vol='swapph > 0.5 ? v(pb) : v(pa)'
eph2 ph2 0 vol='swapph > 0.5 ? v(pa) : v(pb)'
.tran 100n 7.397u 1.097u 0.1n
.control
set specwindow=none
if $?swap
  alterparam swapph = $swap
  reset
end
run
let vd = v(b)
let hold = v(ph2)/v(vdd)
let track = v(ph1)/v(vdd)
linearize vd hold track
wrdata sine.rec vd track hold
fft vd
wrdata sine.spec mag(vd)
.endc
.end
