* bias_startup: gaybo_bias power-up: time to within 1 % of final of vcmi, vocm, I(ibp), I(ibn); currents; supply current
* vdd ramps 0 -> vdd in 100 ns; the 10 uA reference ramps with it, from vdd into the ibias pin.
* Loads as the OTA's: a PMOS diode from a separate supply on ibp, an NMOS diode on ibn.
vdd vdd 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 100n {vdd})
iref vdd ibias pwl(0 0 100n 10u)
xdut vdd 0 ibias vcmi vocm ibp ibn gaybo_bias
* OTA's PMOS diode (lvt W/L 4/1, node ~vdd-0.8 V); current into the ibp pin measured by vsp
xlp pd pd vddl vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsp pd ibp 0
* OTA's NMOS diode (W/L 2/1, node ~0.6 V); current out of the ibn pin measured by vsn
vsn ibn nd 0
xln nd nd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.tran 1n 5u 0 2n
.save v(vcmi) v(vocm) v(ibp) v(ibn) v(ibias) i(vsp) i(vsn) i(vdd) v(vdd)
.control
run
* time after which each output stays within 1 % of its final (value at 5 us)
let fv = v(vcmi)[length(v(vcmi))-1]
let t_vcmi_us = 1e6*vecmax(time*(abs(v(vcmi)-fv) gt 0.01*abs(fv)))
let fo = v(vocm)[length(v(vocm))-1]
let t_vocm_us = 1e6*vecmax(time*(abs(v(vocm)-fo) gt 0.01*abs(fo)))
let fp = i(vsp)[length(i(vsp))-1]
let t_ibp_us = 1e6*vecmax(time*(abs(i(vsp)-fp) gt 0.01*abs(fp)))
let fn = i(vsn)[length(i(vsn))-1]
let t_ibn_us = 1e6*vecmax(time*(abs(i(vsn)-fn) gt 0.01*abs(fn)))
let t_up_us = max(max(t_vcmi_us, t_vocm_us), max(t_ibp_us, t_ibn_us))
meas tran idd avg i(vdd) from=4u to=5u
meas tran vcmi_v find v(vcmi) at=5u
meas tran vocm_v find v(vocm) at=5u
meas tran vdd_v find v(vdd) at=5u
meas tran vibp find v(ibp) at=5u
meas tran vibn find v(ibn) at=5u
let ibp_ua = 1e6*fp
let ibn_ua = 1e6*fn
let idd_ua = -1e6*idd
let idd_block_ua = idd_ua - 10
let vocm_err_mv = 1e3*(vocm_v - vdd_v*20/36)
echo "t_vcmi_us = $&t_vcmi_us"
echo "t_vocm_us = $&t_vocm_us"
echo "t_ibp_us = $&t_ibp_us"
echo "t_ibn_us = $&t_ibn_us"
echo "t_up_us = $&t_up_us"
echo "vcmi_v = $&vcmi_v"
echo "vocm_v = $&vocm_v"
echo "vocm_err_mv = $&vocm_err_mv"
echo "ibp_ua = $&ibp_ua"
echo "ibn_ua = $&ibn_ua"
echo "v_ibp_pin = $&vibp"
echo "v_ibn_pin = $&vibn"
echo "idd_ua = $&idd_ua"
echo "idd_block_ua = $&idd_block_ua"
.endc
.end
