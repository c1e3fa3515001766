hold_pedestal: the hold network alone, held error against 13 DC levels (row hold_pedestal_nl)
* gaybo_hold_network with ideal parts around it: each B driven from its level through 200 ohm
* and an ideal 40 ohm switch (S1, opening 0.4 ns after p1e); ideal phases through 100 ohm (p1e
* falls at 48 ns, S4 opens and p2 rises at 49 ns, 50 ps edges); an ideal amplifier per side
* (2 mS into 10 Mohm and the 2 pF load: 86 dB, 160 MHz) that holds T at vcmi in hold, as in the
* model's top-plate extraction, and is reset to vocm with S4 in track. So the held output is
* the level less T's charge step over Cs, and what is not a straight line in it comes from the
* leaf: S2's and S2x's charge, the top plates' capacitance and the couplings of its routes.
* After two periods of lead-in, the track from (k + 2) x 100 ns (k = 0 .. 12) takes inp at
* vdd/2 - 0.3 + 0.05 k V and inn at vdd less that (-0.6 to +0.6 V differential); each output is
* read 97 ns into that period (hold_pedestal.rec: level, differential error).
* Prints (through meas/pedestal.tcl) offset_mv, gain_err_pct and nl_dbc, the largest distance of
* the error from its straight line in dB of the 0.6 V full-scale peak, and hd3_dbc from its cubic.

* SOURCES
vdd vdd 0 {vdd}
vss vss 0 0
vcmi cmi 0 {10/36*vdd}
vocm ocm 0 {20/36*vdd}
* one 100 ns period of phases, repeated, each through 100 ohm as from a gate; the operating
* point is in track
vp1e p1e_d 0 pulse({vdd} 0 47.95n 50p 50p 51.95n 100n)
vs1 s1 0 pulse({vdd} 0 48.35n 50p 50p 51.55n 100n)
vp2 p2_d 0 pulse(0 {vdd} 48.95n 50p 50p 48.9n 100n)
vp2b p2b_d 0 pulse({vdd} 0 48.95n 50p 50p 48.9n 100n)
vs4 s4_d 0 pulse({vdd} 0 48.95n 50p 50p 50.95n 100n)
vs4b s4b_d 0 pulse(0 {vdd} 48.95n 50p 50p 50.95n 100n)
rp1e p1e_d p1e 100
rp2 p2_d p2 100
rp2b p2b_d p2b 100
rs4 s4_d s4 100
rs4b s4b_d s4b 100
* levels: held from 99 ns into each period (in hold, after the sample) to the next
vk k 0 pwl(0 0 199n 0 199.1n 0 299n 0 299.1n 1 399n 1 399.1n 2 499n 2 499.1n 3 599n 3 599.1n 4
+ 699n 4 699.1n 5 799n 5 799.1n 6 899n 6 899.1n 7 999n 7 999.1n 8 1099n 8 1099.1n 9 1199n 9
+ 1199.1n 10 1299n 10 1299.1n 11 1399n 11 1399.1n 12)
blp lp 0 v = {vdd/2 - 0.3} + 0.05*v(k)
bln ln 0 v = {vdd} - v(lp)
rsp lp inp 200
rsn ln inn 200
ss1p inp bp s1 0 gaybo_s1
ss1n inn bn s1 0 gaybo_s1
.model gaybo_s1 sw vt={vdd/2} vh=0.1 ron=40 roff=1e12

* DUT
xhold vdd vss tp tn bp bn outp outn cmi p1e p2 p2b s4 s4b gaybo_hold_network

* LOAD
* ideal amplifiers and the specification's 2 pF
gap ocm outp cmi tp 2m
gan ocm outn cmi tn 2m
rap outp ocm 10meg
ran outn ocm 10meg
* the amplifier's reset with S4: its open loop would carry the outputs past the rails in track
srp outp ocm s4_d 0 gaybo_rst
srn outn ocm s4_d 0 gaybo_rst
.model gaybo_rst sw vt={vdd/2} vh=0.1 ron=1k roff=1e12
clp outp 0 2p
cln outn 0 2p
* the top plates' DC path for the operating point (in hold every switch at T is open)
rtp tp cmi 1e12
rtn tn cmi 1e12

.options reltol=1e-5 vntol=1e-8 abstol=1e-14
.tran 0.1n 1.5u 0 0.05n
.control
save v(outp) v(outn) v(lp) v(ln)
run
let e = v(outp) - v(outn) - (v(lp) - v(ln))
let d = v(lp) - v(ln)
* a failed measure keeps the value before it: each starts from 99, which meas/pedestal.tcl
* refuses
echo "" > hold_pedestal.rec
let k = 0
while k <= 12
  let t = (k + 2) * 100n + 97n
  let ek = 99
  let dk = 99
  meas tran ek find e at=$&t
  meas tran dk find d at=$&t
  echo "$&dk $&ek" >> hold_pedestal.rec
  let k = k + 1
end
.endc
.end
