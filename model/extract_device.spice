extract_device: square-law factor, channel charge and gate-drain capacitance of the main switch (nfet_01v8 20/0.15, body to source)
* Source at 0.9 V, drain 1 mV above it; the gate is swept over the boosted range. gon = dI/dVds
* at 1 mV; its slope against the gate voltage is k. Gate capacitance by AC at 1 MHz: on
* (Vgs = 1.6 V) it is the channel plus both overlaps, off (Vgs = 0) both overlaps; the drain's
* share off is Cgd.
* Bench fixtures: ideal sources.

* SOURCES
vs s 0 0.9
vd d 0 0.901
vg g 0 2.5 ac 1

* DUT
* the main switch as drawn in gaybo_switch_pair
xm d g s s sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=5.05 pd=1.16 ps=12.0

.control
save i(vd) i(vg)
dc vg 1.9 2.9 0.01
let gon = -i(vd) / 1m
wrdata extract_device_dc.rec gon
alter vg dc = 2.5
ac lin 1 1meg 1meg
let cgg_on = -imag(i(vg)) / (2*pi*1meg)
alter vg dc = 0.9
ac lin 1 1meg 1meg
let cgg_off = -imag(ac2.i(vg)) / (2*pi*1meg)
let cgd_off = imag(ac2.i(vd)) / (2*pi*1meg)
echo "device cgg_on = $&ac1.cgg_on"
echo "device cgg_off = $&cgg_off"
echo "device cgd_off = $&cgd_off"
.endc
.end
