switch_order: the switch pair's turn-off order on gaybo_clkgen's phases, full-scale 4.84375 MHz input (row mcn_after_m9)
* The pair as in gaybo_th: its clocks from gaybo_clkgen (cal, ota_rst and cmp_en low), 200 ohm
* sources and 2 pF MIM per side on B, the well junctions beside it. 12 periods from the
* operating point in hold; meas/order.tcl reads the last 10 turn-offs: mcn_after_m9_ns, the
* time from each side's m9 opening (gate within 0.3 V of plate and input) to mcn's gate
* (bhold) reaching 0.3 V, the latest opening, the lowest bottom plate and the largest top
* plate to gate voltage.
.include bench/gaybo_stim.spice

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
vcal cal 0 0
xclk ph1 ph2 0 gaybo_clock
xsrc inp inn 0 gaybo_source amp=0.3

* DUT
xck vdd vss ph1 ph2 cal cal cal s1 s1b bhold p1e p2 p2b s4 s4b c1 c1b c2 c2b cmpclk gaybo_clkgen
x1 vdd vss inp inn bp bn s1 s1b bhold wellp welln gaybo_switch_pair
x2 vdd wellp welln gaybo_switch_well

* LOAD
xcsp bp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcsn bn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.tran 0.1n 1.2u 0 20p
.control
save v(s1) v(bhold) v(x1.gp) v(x1.cbbp) v(inp) v(x1.cbtp) v(x1.gn) v(x1.cbbn) v(inn) v(x1.cbtn)
run
if length(time) < 1000
  echo "ERROR: the transient did not run"
  quit 1
end
wrdata switch_order.rec v(s1) v(bhold) v(x1.gp) v(x1.cbbp) v(inp) v(x1.cbtp) v(x1.gn) v(x1.cbbn) v(inn) v(x1.cbtn)
.endc
.end
