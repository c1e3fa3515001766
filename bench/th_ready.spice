th_ready: ready after reset release with a full-scale input, power-up and bias start-up included, FSM in the loop (rows th_ready, no_early_valid, first_valid)
* vdd ramps 0 -> {vdd} in 100 ns and the 10 uA reference starts with it; rst_n is held low
* until 300 ns and released while the bias is still starting.
* test = 0: the product's search runs with the full-scale 4.84375 MHz input on from the start.
* Prints t_ready_us (ready's rise less the release at 0.3 us), valid_before_cal (1 if ready
* is ever high while rst_n is low or cal is high, or rises less than one period after cal
* falls), code (the trim code at the end), vgs_max_v through power-up and calibration (row
* vgs_max_cal, with the device that sets it, through meas/pick.tcl), vds_max_v over the same
* devices (row vds_max_cal) and first_err_mv (meas/
* first_valid.tcl: the first 8 samples flagged valid against a sine fitted to the next 32).
* The run ends at the 40th sample flagged valid when ready rises at 7.7 us.
.include bench/gaybo_stim.spice
.include spice/gaybo_th.spice
.include bench/vgs_devices.spice
.model gaybo_fsm d_cosim simulation="$ROOT/build/cosim/gaybo_cal_fsm_cosim.so" delay=100p
vss vss 0 0
vdd vdd vss pwl(0 0 100n {vdd})
iref vdd ibias pwl(0 0 100n 10u)
vrst rst_n 0 pwl(0 0 300n 0 300.2n {vdd})
vtest test 0 0
xclk ph1 ph2 0 gaybo_clock
xsrc vinp vinn 0 gaybo_source amp=0.3
x1 vdd vss vinp vinn outp outn ph1 ph2 ibias rst_n test ready t5 t4 t3 t2 t1 t0 gaybo_th
clp outp 0 2p
cln outn 0 2p
* tolerances as th_sfdr's
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.tran 1n 11.7u 0 1n uic
.control
save v(vdd) v(ready) v(rst_n) v(x1.cal) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(outp) v(outn) v(ph1) v(ph2) $vgs_nodes
run
* vgs through power-up and calibration: S4 closes across railed
* outputs at every trial; meas/pick.tcl prints vgs_max_v and the device that sets it
echo "" > vgs.txt
let i = 1
let n = $#vgs_dev
while i <= n
  let x = vecmax(abs(v($vgs_hi[$&i]) - v($vgs_lo[$&i])))
  echo "$vgs_dev[$&i] $&x" >> vgs.txt
  let i = i + 1
end
* vds: largest |drain-source| of each device over the same window
echo "" > vds.txt
let i = 1
let n = $#vgs_dsdev
while i <= n
  let x = vecmax(abs(v($vgs_dshi[$&i]) - v($vgs_dslo[$&i])))
  echo "$vgs_dsdev[$&i] $&x" >> vds.txt
  let i = i + 1
end
meas tran t_rdy when v(ready)=0.9 rise=1
meas tran t_cal when v(x1.cal)=0.9 fall=1
let t_ready_us = (t_rdy - 300n) * 1e6
echo "t_ready_us = $&t_ready_us"
* ready high while reset is low, or together with cal, or within a period of cal's fall
let early = (v(ready) gt 0.9) * ((v(rst_n) lt 0.9) + (v(x1.cal) gt 0.9))
let valid_before_cal = (vecmax(early) gt 0) + ((t_rdy - t_cal) lt 95e-9)
echo "valid_before_cal = $&valid_before_cal"
let code = (32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/v(vdd)
let code_end = code[length(code) - 1]
echo "code = $&code_end"
* the code through calibration for the datasheet's curve (doc/plot_curves.py)
let ready_level = v(ready)/v(vdd)
wrdata th_ready_code.txt code ready_level
* held samples, one a period, read 1 ns before each hold ends
let vd = v(outp) - v(outn)
let track = v(ph1)/v(vdd)
let hold = v(ph2)/v(vdd)
let rdy = v(ready)/v(vdd)
set tplot = $curplot
setplot new
compose time start=97n step=100n lin=117
settype time time
setscale time
let vd = interpolate({$tplot}.vd)
let track = interpolate({$tplot}.track)
let hold = interpolate({$tplot}.hold)
let rdy = interpolate({$tplot}.rdy)
wrdata first_valid.rec vd track hold rdy
.endc
.end
