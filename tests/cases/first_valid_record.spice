* first_valid_record: 0.6 V sine at 31/64 x 10 MHz on a 5 mV offset, ready rising at 3 us, known errors on chosen samples
.param vdd=1.8
.param erra=0
.param ka=1
.param errb=0
.param kb=1
.param swapph=0

* SOURCES
* the samples read before ready are 20 mV off, so a read of unflagged samples shows
vdd vdd 0 {vdd}
v1 a 0 sin(5m 0.6 4.84375e6)
vearly b a pwl(0 20m 2.95u 20m 2.96u 0)
* erra on valid sample ka and errb on valid sample kb (the first valid one is read at 3.097 us)
vea c b pulse(0 {erra} {2.997u + (ka - 1)*100n} 0.1n 0.1n 199.8n 100u)
veb d c pulse(0 {errb} {3.047u + (kb - 1)*100n} 0.1n 0.1n 99.8n 100u)
r1 d 0 1k
vrdy ready 0 pwl(0 0 3.0003u 0 3.0005u {vdd})

* CLOCKS
vph1 pa 0 pulse(0 {vdd} 0 0.2n 0.2n 47.8n 100n)
vph2 pb 0 pulse(0 {vdd} 49n 0.2n 0.2n 48.8n 100n)
eph1 ph1 0 vol='swapph > 0.5 ? v(pb) : v(pa)'
eph2 ph2 0 vol='swapph > 0.5 ? v(pa) : v(pb)'

.tran 1n 7.2u 0 0.1n
.control
if $?erra
  alterparam erra = $erra
end
if $?ka
  alterparam ka = $ka
end
if $?errb
  alterparam errb = $errb
end
if $?kb
  alterparam kb = $kb
end
if $?swap
  alterparam swapph = $swap
end
reset
run
let vd = v(d)
let track = v(ph1)/v(vdd)
let hold = v(ph2)/v(vdd)
let rdy = v(ready)/v(vdd)
set tplot = $curplot
* one row a hold, read at 97 ns of each period
setplot new
compose time start=97n step=100n lin=72
settype time time
setscale time
let vd = interpolate({$tplot}.vd)
let track = interpolate({$tplot}.track)
let hold = interpolate({$tplot}.hold)
let rdy = interpolate({$tplot}.rdy)
wrdata first_valid.rec vd track hold rdy
.endc
.end
