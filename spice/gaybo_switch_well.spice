.subckt gaybo_switch_well vdd wellp welln

* WELL JUNCTIONS
* Magic extracts an isolated p-well only as a linear overlap capacitance to its DNW, so the
* junction of each drawn well stays here. Area (um2) and perimeter (um) are those of the
* drawn p-well (layout/gaybo_switch_pair.tcl: 5.94 x 8.32 um, its DNW less the n-well ring);
* the DNW sits at vdd through its n-well ring.
dwp wellp vdd gaybo_pw2dn area=49.42 pj=28.52
dwn welln vdd gaybo_pw2dn area=49.42 pj=28.52

* The kit's combined pw2dn sets rs = 900e-12, which ngspice reads as ~1e-11 ohm at an area in
* um2, and the transient stops on that node (time step too small, even on a plain 10 kohm
* charge). This card holds the kit's pw2dn numbers with rs as its ngspice parasitics file
* gives it (900, 18.2 ohm at the drawn 49.42 um2) and cj following the process corner.
.model gaybo_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 rs=900 ik=2.08e3 ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 xti=3 tref=30
+ gap1=0.000473 gap2=1110

.ends gaybo_switch_well
