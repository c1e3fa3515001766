* gaybo_stim: the specification's bench sources, shared by the whole-circuit decks.
*   gaybo_clock  ph1 ph2 vss : 10 MHz two-phase clock, 200 ps edges; ph1 (track) high 0..48 ns,
*                              ph2 (hold) high 49..98 ns of each 100 ns period, rail {vdd}
*   gaybo_source vinp vinn vss : differential sine around 0.9 V through 200 ohm per side;
*                              amp = peak of each side (0.3 V: 1.2 Vpp differential, full scale)
.subckt gaybo_clock ph1 ph2 vss
vph1 ph1 vss pulse(0 {vdd} 0 0.2n 0.2n 47.8n 100n)
vph2 ph2 vss pulse(0 {vdd} 49n 0.2n 0.2n 48.8n 100n)
.ends gaybo_clock
.subckt gaybo_source vinp vinn vss params: amp=0.3 fin=4.84375e6
vsp sp vss sin(0.9 {amp} {fin})
vsn sn vss sin(0.9 {-amp} {fin})
rsp sp vinp 200
rsn sn vinn 200
.ends gaybo_source
