th_sfdr: whole circuit, full-scale 4.84375 MHz at 10 MS/s, 64 held samples (rows th_sfdr, th_sfdr_tt, vgs_max)
* From the operating point with test = 1 (code 32, no search: cal falls after the reset
* synchroniser), then the 64 held values from the first hold after ready (2.7 us), each read
* 1 ns before its hold ends; no record is written unless ready is high through all of them.
* The sampling instant moves 0.94 ps per mV of vcmi, so samples taken while vcmi settles
* after start-up are not valid ones.
* Prints (through meas/sfdr.tcl and meas/pick.tcl) sfdr_db, hd2_db, hd3_db, vgs_max_v, the
* largest gate-source or gate-drain voltage over S1 (main switch, body devices, bootstrap
* devices), S2, S2x, S3 and S4, and vds_max_v, the largest drain-source voltage over the same
* devices, each with the device that sets it.
.include bench/gaybo_stim.spice
.include spice/gaybo_th.spice
.include bench/vgs_devices.spice
.model gaybo_fsm d_cosim simulation="$ROOT/build/cosim/gaybo_cal_fsm_cosim.so" delay=100p
vss vss 0 0
vdd vdd vss {vdd}
iref vdd ibias 10u
vrst rst_n 0 pwl(0 0 150n 0 150.2n {vdd})
vtest test 0 {vdd}
xclk ph1 ph2 0 gaybo_clock
xsrc vinp vinn 0 gaybo_source amp=0.3
x1 vdd vss vinp vinn outp outn ph1 ph2 ibias rst_n test ready t5 t4 t3 t2 t1 t0 gaybo_th
* the specification's load: 2 pF on each output
clp outp 0 2p
cln outn 0 2p
* reltol 1e-4: SFDR within 0.3 dB of reltol 1e-5 at tt (104.9 against 105.2 dBc) and within
* 0.02 dB at ss_hot (85.2 dBc); 0.5 dB high at ss_cold (104.38 against 103.86 dBc), where the
* model bench runs its own copy at 1e-5
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.tran 100n 9.097u 2.797u 0.5n
.control
set specwindow=none
save v(outp) v(outn) v(ph1) v(ph2) v(vdd) v(ready) $vgs_nodes
run
* vgs: largest |gate-source| and |gate-drain| of each device over the sampled window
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
let vd = v(outp) - v(outn)
let hold = v(ph2)/v(vdd)
let track = v(ph1)/v(vdd)
let rdy_min = vecmin(v(ready)/v(vdd))
if rdy_min gt 0.9
  linearize vd hold track
  wrdata th_sfdr.rec vd track hold
  fft vd
  wrdata th_sfdr.spec mag(vd)
else
  echo "th_sfdr: ready low within the record ($&rdy_min), no record written"
end
.endc
.end
