.subckt gaybo_hold_network vdd vss tp tn bp bn outp outn vcmi p1e p2 p2b s4 s4b
* p1e high: T at vcmi, B driven through S1; p2 high: B onto the output (flip-around)

* SAMPLING CAPACITORS
* 16 units a side, 7.75 x 7.75 um: 2.00 pF a side at tt with the units' edges
* bottom plate (met3) on the driven B side; a common-centroid array in a ring of dummies,
* which are shorted to vss and not listed
xcsp0 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp1 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp2 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp3 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp4 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp5 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp6 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp7 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp8 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp9 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp10 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp11 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp12 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp13 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp14 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsp15 tp bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn0 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn1 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn2 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn3 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn4 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn5 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn6 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn7 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn8 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn9 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn10 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn11 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn12 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn13 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn14 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcsn15 tn bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* S2, S2x
* S2 top plates to vcmi, S2x across them, on p1e
* 4/0.15 at vcmi ~0.5 V: ~0.35 kohm at ss_cold, ~3 fC of channel charge common to both sides;
* one finger each
xs2p tp p1e vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n tn p1e vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2x tp p1e tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S3
* B to output on p2; lvt pair: a standard-Vt pair is off at 0.9-1.2 V at ss_cold
* n 30/0.15 + p 60/0.35: <= 0.3 kohm over the output range at ss_cold; 7.5 um fingers, n four,
* p eight, B on the inner strips
xs3pn bp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=4.95 as=7.125 pd=31.32 ps=46.9
xs3pp bp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=8.7 as=10.875 pd=62.32 ps=77.9
xs3nn bn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=4.95 as=7.125 pd=31.32 ps=46.9
xs3np bn p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=8.7 as=10.875 pd=62.32 ps=77.9

* S4
* across the outputs; rail-driven lvt pair, never boosted, because the outputs can sit at the
* rails in calibration
* n 10/0.15 + p 20/0.35: <= 1 kohm at ss_cold, shorts 2 x 2 pF in < 5 ns; 5 um fingers, n two,
* p four, each output on half the strip area
xs4n outp s4 outn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=3.1 as=1.65 pd=21.24 ps=10.66
xs4p outp s4b outn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends gaybo_hold_network
