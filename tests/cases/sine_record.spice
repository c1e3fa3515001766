* sine_record: 0.6 V sine at 31/64 x 10 MHz with a -60 dBc third harmonic, read at 97 ns of each 100 ns period
.param vdd=1.8
.param swapph=0
.param half=0

* SOURCES
vdd vdd 0 {vdd}
v1 a 0 sin(0 0.6 4.84375e6)
v3 b a sin(0 0.6e-3 14.53125e6)
* tone at fs/2: phase -84.6 deg puts its crests on the read instants (97 ns + k x 100 ns)
vh c b sin(0 {half} 5e6 0 0 -84.6)
r1 c 0 1k

* CLOCKS
* swapph = 1 exchanges the two phases
vph1 pa 0 pulse(0 {vdd} 0 0.2n 0.2n 47.8n 100n)
vph2 pb 0 pulse(0 {vdd} 49n 0.2n 0.2n 48.8n 100n)
eph1 ph1 0 vol='swapph > 0.5 ? v(pb) : v(pa)'
eph2 ph2 0 vol='swapph > 0.5 ? v(pa) : v(pb)'

.tran 100n 7.397u 1.097u 0.1n
.control
set specwindow=none
if $?swap
  alterparam swapph = $swap
end
if $?halftone
  alterparam half = $halftone
end
reset
run
let vd = v(c)
let hold = v(ph2)/v(vdd)
let track = v(ph1)/v(vdd)
linearize vd hold track
wrdata sine.rec vd track hold
fft vd
wrdata sine.spec mag(vd)
.endc
.end
