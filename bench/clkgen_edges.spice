* clkgen_edges: gaybo_clkgen edge order and delays at 10 MHz, supply current, and the cal / ota_rst / cmp_en modes
* ph1 high 0..48 ns, ph2 high 49..98 ns (200 ps edges). cal = 0 for 6 cycles (edges read in the
* 2nd, current over cycles 2-6), then cal rises mid-ph1 at 620 ns, ota_rst for the cycle at
* 700 ns (S1 tracks in its ph2), cmp_en for the cycle at 800 ns, and cal falls with ph1's
* rising edge at 1000 ns.
* Loads: the gate capacitances of the switches each output drives, as capacitors (channel
* W L Cox at 8.4 fF/um2 plus 0.27 fF/um overlap a side, and on s1b the pair's two ~14 fF kick
* MIMs); the routes are in the block.
vdd vdd 0 {vdd}
vph1 ph1 0 pulse(0 {vdd} 0 0.2n 0.2n 47.6n 100n)
vph2 ph2 0 pulse(0 {vdd} 48.8n 0.2n 0.2n 49n 100n)
vcal cal 0 pwl(0 0 620n 0 620.2n {vdd} 1000n {vdd} 1000.2n 0)
vrst ota_rst 0 pwl(0 0 700.3n 0 700.5n {vdd} 800.3n {vdd} 800.5n 0)
ven cmp_en 0 pwl(0 0 800.3n 0 800.5n {vdd} 900.3n {vdd} 900.5n 0)
xdut vdd 0 ph1 ph2 cal ota_rst cmp_en s1 s1b bhold p1e p2 p2b s4 s4b c1 c1b c2 c2b cmpclk gaybo_clkgen
cl_s1 s1 0 8f
cl_s1b s1b 0 47f
cl_bh bhold 0 18f
cl_p1e p1e 0 22f
cl_p2 p2 0 110f
cl_p2b p2b 0 420f
cl_s4 s4 0 18f
cl_s4b s4b 0 70f
cl_c1 c1 0 3f
cl_c1b c1b 0 12f
cl_c2 c2 0 3f
cl_c2b c2b 0 12f
cl_ck cmpclk 0 18f
.tran 2p 1100n 0 20p
.save v(vdd) i(vdd) v(ph1) v(ph2) v(s1) v(s1b) v(bhold) v(p1e) v(p2) v(p2b) v(s4) v(s4b) v(c1) v(c1b) v(c2) v(c2b) v(cmpclk)
.control
run
let vh = 0.5*v(vdd)[length(v(vdd))-1]
* --- normal cycle 2 (100-200 ns): sampling-edge order
meas tran tp1e_f when v(p1e)=$&vh fall=1 from=140n to=160n
meas tran ts1_f when v(s1)=$&vh fall=1 from=140n to=160n
meas tran ts1b_r when v(s1b)=$&vh rise=1 from=140n to=160n
meas tran tbh_r when v(bhold)=$&vh rise=1 from=140n to=160n
meas tran ts4_f when v(s4)=$&vh fall=1 from=140n to=160n
meas tran tp2_r when v(p2)=$&vh rise=1 from=140n to=160n
meas tran tp2b_f when v(p2b)=$&vh fall=1 from=140n to=160n
meas tran tp2_f when v(p2)=$&vh fall=1 from=190n to=210n
meas tran tp2b_r when v(p2b)=$&vh rise=1 from=190n to=210n
meas tran tbh_f when v(bhold)=$&vh fall=1 from=190n to=210n
meas tran ts1_r when v(s1)=$&vh rise=1 from=190n to=210n
meas tran tp1e_r when v(p1e)=$&vh rise=1 from=190n to=210n
meas tran tph1_f when v(ph1)=$&vh fall=1 from=140n to=160n
let v8 = 1.6*vh
let v2 = 0.4*vh
meas tran tp1e_80 when v(p1e)=$&v8 fall=1 from=140n to=160n
meas tran tp1e_20 when v(p1e)=$&v2 fall=1 from=140n to=160n
meas tran ts1_80 when v(s1)=$&v8 fall=1 from=140n to=160n
meas tran ts1_20 when v(s1)=$&v2 fall=1 from=140n to=160n
let p1e_fall_ns = 1e9*(tp1e_20 - tp1e_80)
let s1_fall_ns = 1e9*(ts1_20 - ts1_80)
let s1_minus_p1e_ns = 1e9*(ts1_f - tp1e_f)
let p1e_minus_ph1_ns = 1e9*(tp1e_f - tph1_f)
let bhold_minus_s1_ns = 1e9*(tbh_r - ts1_f)
let s1r_minus_bholdf_ns = 1e9*(ts1_r - tbh_f)
let s1b_skew_ns = 1e9*(ts1b_r - ts1_f)
let p2r_minus_s1f_ns = 1e9*(tp2_r - ts1_f)
let p2r_minus_s4f_ns = 1e9*(tp2_r - ts4_f)
let p2b_skew_ns = 1e9*(tp2b_f - tp2_r)
let s1r_minus_p2f_ns = 1e9*(ts1_r - tp2_f)
let p1er_minus_p2bf_ns = 1e9*(tp1e_r - tp2b_r)
* --- supply current, 5 normal cycles
meas tran iavg avg i(vdd) from=100n to=600n
let idd_ua = -1e6*iavg
* --- cal entered mid-ph1 at 620 ns: s1 falls at once, bhold follows >= 1 ns later
meas tran ts1_fc when v(s1)=$&vh fall=1 from=615n to=630n
meas tran tbh_rc when v(bhold)=$&vh rise=1 from=615n to=630n
let cal_bhold_minus_s1_ns = 1e9*(tbh_rc - ts1_fc)
* --- levels during cal: p1e high, s1 = ph2 AND ota_rst with bhold its complement, p2 low,
* s4 = ota_rst, cmpclk = ph2 AND cmp_en
meas tran p1e_min min v(p1e) from=625n to=995n
meas tran s1_max max v(s1) from=625n to=745n
meas tran s1_max_c max v(s1) from=800n to=995n
meas tran s1_min_b min v(s1) from=752n to=796n
meas tran bh_min min v(bhold) from=625n to=745n
meas tran bh_min_c min v(bhold) from=803n to=995n
meas tran bh_max_b max v(bhold) from=752n to=796n
meas tran p2_max max v(p2) from=625n to=995n
meas tran s4_max_a max v(s4) from=650n to=695n
meas tran s4_min_b min v(s4) from=702n to=798n
meas tran s4_max_c max v(s4) from=802n to=995n
meas tran ck_max_a max v(cmpclk) from=0 to=845n
meas tran ck_min_b min v(cmpclk) from=851n to=896n
meas tran ck_max_c max v(cmpclk) from=900n to=1100n
let v9 = 0.9*vh*2
let v1 = 0.1*vh*2
let cal_logic_ok = (p1e_min gt v9)*(s1_max lt v1)*(s1_max_c lt v1)*(s1_min_b gt v9)*(bh_min gt v9)*(bh_min_c gt v9)*(bh_max_b lt v1)*(p2_max lt v1)*(s4_max_a lt v1)*(s4_min_b gt v9)*(s4_max_c lt v1)*(ck_max_a lt v1)*(ck_min_b gt v9)*(ck_max_c lt v1)
* --- track in cal (ph2 of the ota_rst cycle): bhold falls before s1 rises, rises >= 1 ns after s1 falls
meas tran tbh_fk when v(bhold)=$&vh fall=1 from=745n to=755n
meas tran ts1_rk when v(s1)=$&vh rise=1 from=745n to=755n
meas tran ts1_fk when v(s1)=$&vh fall=1 from=795n to=805n
meas tran tbh_rk when v(bhold)=$&vh rise=1 from=795n to=805n
let cal_s1r_minus_bholdf_ns = 1e9*(ts1_rk - tbh_fk)
let cal_bholdr_minus_s1f_ns = 1e9*(tbh_rk - ts1_fk)
* --- cal leaves with ph1's rising edge at 1000 ns: bhold falls no later than s1 rises
meas tran tbh_fx when v(bhold)=$&vh fall=1 from=995n to=1010n
meas tran ts1_rx when v(s1)=$&vh rise=1 from=995n to=1010n
let exit_s1r_minus_bholdf_ns = 1e9*(ts1_rx - tbh_fx)
echo "s1_minus_p1e_ns = $&s1_minus_p1e_ns"
echo "p1e_minus_ph1_ns = $&p1e_minus_ph1_ns"
echo "p1e_fall_ns = $&p1e_fall_ns"
echo "s1_fall_ns = $&s1_fall_ns"
echo "bhold_minus_s1_ns = $&bhold_minus_s1_ns"
echo "s1r_minus_bholdf_ns = $&s1r_minus_bholdf_ns"
echo "s1b_skew_ns = $&s1b_skew_ns"
echo "p2r_minus_s1f_ns = $&p2r_minus_s1f_ns"
echo "p2r_minus_s4f_ns = $&p2r_minus_s4f_ns"
echo "p2b_skew_ns = $&p2b_skew_ns"
echo "s1r_minus_p2f_ns = $&s1r_minus_p2f_ns"
echo "p1er_minus_p2bf_ns = $&p1er_minus_p2bf_ns"
echo "idd_ua = $&idd_ua"
echo "cal_bhold_minus_s1_ns = $&cal_bhold_minus_s1_ns"
echo "cal_logic_ok = $&cal_logic_ok"
echo "cal_s1r_minus_bholdf_ns = $&cal_s1r_minus_bholdf_ns"
echo "cal_bholdr_minus_s1f_ns = $&cal_bholdr_minus_s1f_ns"
echo "exit_s1r_minus_bholdf_ns = $&exit_s1r_minus_bholdf_ns"
.endc
.end
