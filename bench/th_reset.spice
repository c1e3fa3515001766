th_reset: reset asserted after ready and again in the search; ready falls at once, the search restarts, held offset after the last calibration
* rst_n is released at 150 ns and ready rises at 7.6 us. Reset falls at 8.437 us, in track
* eight periods after ready, and is released at 8.75 us. It falls again at 13.26 us, in the
* fourth cycle of the third trial of that search, and is released at 13.45 us; ready rises
* 75 periods later, at 20.9 us, and the four holds after it are recorded (th_reset.rec).
* Prints ready_low_ns (ready's fall after rst_n's fall in sampling), code_1 (the code when
* reset comes in sampling), code_2 (the trial code when it comes in the search), decisions_1,
* _2, _3 (comparator cycles in each of the three runs), ready_early (1 if ready is high with
* cal high or rst_n low, in the interrupted search, or within a period of cal's fall),
* t_ready_us (ready's last rise after the last release) and code (the code at the end);
* offset_mv comes from meas/offset.tcl on the record. Run by `make th-reset`, outside CI.
.include bench/gaybo_stim.spice
.include spice/gaybo_th.spice
.model gaybo_fsm d_cosim simulation="$ROOT/build/cosim/gaybo_cal_fsm_cosim.so" delay=100p

* SOURCES
vdd vdd 0 {vdd}
iref vdd ibias 10u
vrst rst_n 0 pwl(0 0 150n 0 150.2n {vdd} 8437n {vdd} 8437.2n 0 8750n 0 8750.2n {vdd}
+ 13260n {vdd} 13260.2n 0 13450n 0 13450.2n {vdd})
vtest test 0 0
xclk ph1 ph2 0 gaybo_clock
xsrc vinp vinn 0 gaybo_source amp=0

* DUT
x1 vdd 0 vinp vinn outp outn ph1 ph2 ibias rst_n test ready t5 t4 t3 t2 t1 t0 gaybo_th

* LOAD
clp outp 0 2p
cln outn 0 2p

* tolerances and the 6 ns step limit as th_offset's
.options reltol=1e-3 vntol=1e-7 abstol=1e-13 klu
.tran 100n 21.297u 0 6n

.control
save v(vdd) v(rst_n) v(ready) v(x1.cal) v(x1.cmp_en) v(outp) v(outn) v(ph1) v(ph2)
+ v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
run

* PROBE
let rstn = v(rst_n)/v(vdd)
let rdy = v(ready)/v(vdd)
let cal = v(x1.cal)/v(vdd)
let cen = v(x1.cmp_en)/v(vdd)
let code = (32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/v(vdd)
let vd = v(outp) - v(outn)
let track = v(ph1)/v(vdd)
let hold = v(ph2)/v(vdd)
meas tran t_rel1 when rstn=0.5 rise=1
meas tran t_rst1 when rstn=0.5 fall=1
meas tran t_rel2 when rstn=0.5 rise=2
meas tran t_rst2 when rstn=0.5 fall=2
meas tran t_rel3 when rstn=0.5 rise=3
meas tran t_rdy1 when rdy=0.5 rise=1
meas tran t_low1 when rdy=0.5 fall=1
meas tran t_rdy2 when rdy=0.5 rise=last
meas tran t_cal1 when cal=0.5 fall=1
meas tran t_cal2 when cal=0.5 fall=last
meas tran code_1 find code when rstn=0.5 fall=1
meas tran code_2 find code when rstn=0.5 fall=2
if t_rdy1 ge t_rst1
  echo "th_reset: ready not high when reset comes in sampling"
  quit 1
end
let ready_low_ns = (t_low1 - t_rst1)*1e9
echo "ready_low_ns = $&ready_low_ns"
echo "code_1 = $&code_1"
echo "code_2 = $&code_2"

* one sample a period, 75 ns in, away from every edge
set tplot = $curplot
setplot new
compose time start=75n step=100n lin=212
settype time time
setscale time
let rstn = interpolate({$tplot}.rstn)
let rdy = interpolate({$tplot}.rdy)
let cal = interpolate({$tplot}.cal)
let cen = interpolate({$tplot}.cen)
let n = length(time)
let d1 = (time gt {$tplot}.t_rel1) * (time lt {$tplot}.t_rst1) * (cen gt 0.5)
let d2 = (time gt {$tplot}.t_rel2) * (time lt {$tplot}.t_rst2) * (cen gt 0.5)
let d3 = (time gt {$tplot}.t_rel3) * (cen gt 0.5)
let decisions_1 = mean(d1) * n
let decisions_2 = mean(d2) * n
let decisions_3 = mean(d3) * n
echo "decisions_1 = $&decisions_1"
echo "decisions_2 = $&decisions_2"
echo "decisions_3 = $&decisions_3"
let interrupted = (time gt {$tplot}.t_rel2) * (time lt {$tplot}.t_rel3)
let early = (rdy gt 0.5) * ((cal gt 0.5) + (rstn lt 0.5) + interrupted)
let late1 = {$tplot}.t_rdy1 - {$tplot}.t_cal1
let late2 = {$tplot}.t_rdy2 - {$tplot}.t_cal2
let ready_early = ((vecmax(early) gt 0) + (late1 lt 95e-9) + (late2 lt 95e-9)) gt 0
echo "ready_early = $&ready_early"
let t_ready_us = ({$tplot}.t_rdy2 - {$tplot}.t_rel3) * 1e6
echo "t_ready_us = $&t_ready_us"
let code_end = {$tplot}.code[length({$tplot}.code) - 1]
echo "code = $&code_end"

* held values, one a period, read 1 ns before each of the four holds after ready ends
setplot new
compose time start=20.997u step=100n lin=4
settype time time
setscale time
let vd = interpolate({$tplot}.vd)
let track = interpolate({$tplot}.track)
let hold = interpolate({$tplot}.hold)
let rdy = interpolate({$tplot}.rdy)
if vecmin(rdy) lt 0.9
  echo "th_reset: ready low in the recorded holds"
  quit 1
end
wrdata th_reset.rec vd track hold
.endc
.end
