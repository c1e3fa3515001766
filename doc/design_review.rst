GAYBO design review
===================

The design was reviewed before any circuit was drawn, again on the first cut of the whole
circuit, its netlists and waveforms, again on the signed-off design's model and on the
plan to repair it, once more on the switch pair's input-pin waveforms, and on the order in
which the rest of the core is drawn. Each failing case below was worked through or run, and
each stays covered by a row, a bench or a test. Figures are in the README's results table,
from the CI run named there.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Plain switches do not conduct at the common modes: at ss_cold a standard-Vt nfet with
       its source at 0.9 V passes 11 uS and the pfet 0.5 uS, so S2, S2x and S3 stay open.
     - serious
     - OTA with a PMOS lvt input pair at vcmi ~0.5 V, so S2 and S2x are plain nfets with
       Vgs >= 1.1 V. S3 and S4 are lvt transmission gates at the output common mode, sized
       at ss_cold.
     - hold_ron at every corner; rows th_settle and th_sfdr at ss_cold
   * - The trim search has memory: with S4 open the OTA integrates from the last trial's
       rail, and a residual of the other sign below ~3 mV never flips the comparator.
     - serious
     - ota_rst closes S4 for the first cycle of every trial, so each trial integrates from
       zero.
     - row th_offset over 16 mismatch samples a corner; its log prints each code; fault
       logic_trial_reset (ota_rst left out of trials 2 to 6) fails row fsm_bench
   * - A Tcl search of the trim code hides the search's memory and any sign error between
       the FSM and the DAC.
     - serious
     - th_offset runs the product's calibration, FSM in d_cosim, from reset release through
       ready, inputs shorted; offset_pre comes from a second run with test = 1.
     - row th_offset (a sign error runs the code to 0 or 63)
   * - The search leaves a one-LSB residual, and code 32 is half an LSB, not zero.
     - serious
     - A fixed unit cell makes code 32 exactly zero, and one more unit during calibration
       shifts the decision by half an LSB, so the residual is within half an LSB.
     - trim_span (null32_mv, dnl_lsb); rows trim_span, trim_span_mismatch, th_offset
   * - The switch row read single-ended fails on the B-side junction charge (HD2 ~-72 dBc).
     - serious
     - switch_sfdr reads the pair differentially, v(B+) - v(B-); the single-ended HD2 is
       printed for information.
     - row switch_sfdr (se_hd2_db printed)
   * - CI time: 64 whole-circuit calibrations at an estimated 30-60 s per simulated us.
     - serious
     - Runs start from the operating point where power-up is not the figure, test = 1 lets
       cal fall after the synchroniser, tolerances and step limits are set per bench and
       checked against a tighter run.
     - CI's wall and CPU time, printed by .ci/run
   * - th_ready released reset with the supply, so zero-initialised flops stood in for a reset.
     - moderate
     - rst_n is low through the supply ramp and released at 300 ns while the bias starts;
       ready is 0 while rst_n is low; the RTL bench starts from random initial states.
     - rows th_ready, no_early_valid; fsm (from random initial states, reset in the search
       and after ready); fsm_reset (Icarus, RTL and gate level, unknown outputs); the
       whole-circuit run ``make th-reset`` at tt
   * - The switched-capacitor CMFB has no DC solution, so .op finds a dead point.
     - moderate
     - DC, AC and noise decks close the common-mode loop with a fixture that each deck
       states; the product netlist is unchanged.
     - ota_ac, trim_span, th_noise (fails when its hold point is > 20 mV off vocm)
   * - The body's step to vss couples S1's gate below vss and can put a cascode pull-down
       near 2.1 V at ff_hot.
     - moderate
     - The body moves with an edge at least 1 ns after the gate is low; vgs_max names the
       device that sets it.
     - clkgen_edges; rows vgs_max, vgs_max_cal
   * - th_offset passed any negative offset, since it read the signed value.
     - serious
     - offset_mv is the largest magnitude over the four holds after ready.
     - measurement test offset (a -3 mV record must read 3 mV); row th_offset
   * - No row judged the trim when calibration follows power-up, with the bias still
       settling.
     - serious
     - th_ready_trim inserts +10 mV, then -10 mV, of OTA input offset in a copy of the top
       and calibrates from power-up.
     - row th_trim_powerup at every corner
   * - vgs_max never saw calibration, where S4 closes across railed outputs and the clock
       doubler restarts.
     - serious
     - S4 is a rail-driven lvt gate, never boosted; th_ready prints vgs_max_v through
       power-up and calibration over the same device list.
     - row vgs_max_cal at every corner
   * - The first samples flagged ready are wrong: in calibration S1 and S3 were open, B
       floated and the doubler was not pumped, so the first track barely conducted and the
       next one kicked vcmi by +150 mV. With a full-scale 4.84 MHz input the first flagged
       samples erred by up to 4.7 mV at ss_cold.
     - serious
     - In calibration S1 tracks in ph2 of every cycle in which S4 shorts the OTA outputs, so
       B follows the input and the doubler keeps pumping without disturbing the open-loop
       integration. Clocking S1 through all of calibration was tried and moved the trim by
       one code with a live input.
     - row first_valid (first 8 valid samples against a sine fitted to the next 32, within
       1 mV, every corner)
   * - Gate voltage above 1.98 V inside the specified range: 1.982-1.989 V at 1.9 V, -40 C
       on every process, at the first s1 edge after calibration (xm8p/xm8n gate to drain) and
       from s1's dip below vss (xm6p).
     - serious
     - The clock generator's edges are shaped at their causes: ph1b's nfet is small, so its
       fall no longer couples s1 below vss; s1 rises in ~0.25 ns, so kp no longer overshoots;
       ph1 and ph2 drive the vss ends of bhold's stacks and calb rises slowly. In the drawn
       pair a supply track runs between every two clock tracks.
     - rows vgs_max_1v9_cold and vgs_max_cal_1v9_cold (tt and ff_hot at 1.9 V, -40 C); sf
       and fs in the crossing table of doc/datasheet.md
   * - The schematics carried no estimated wire loads.
     - moderate
     - Every block that stays schematic carries a WIRE LOADS section (~0.1 fF per um of
       estimated route) on its long nets; the drawn pair has its extracted capacitance.
     - every bench that holds the blocks
   * - The p-well to DNW junction of the pair was a plain diode card beside a plain 200 ohm
       resistor, and Magic's extraction keeps only a linear overlap capacitance.
     - moderate
     - The junction sits in the schematic-only leaf gaybo_switch_well beside the drawn pair,
       at the drawn wells' area and perimeter, with the kit's pw2dn numbers; the resistor
       is gone. The kit's own combined model stops ngspice's transient (see doc/failures.md).
     - switch_sfdr on the extracted pair; pending row gaybo_switch_well_kit_junction
   * - The worst spur at ss_hot sat at fs/2 (bin 32, bin 30 next), no harmonic of the input,
       and the spectrum read a tone at fs/2 at twice its amplitude.
     - moderate
     - Nothing in the circuit alternates. The record began before ready, while vcmi still
       settled from start-up, and the sampling instant moves 0.94 ps per mV of vcmi, so a
       decaying timing error times the slope of a 31/64 fs input put tones at bins 29, 30
       and 32. With the input removed no alternating term is left. th_sfdr now records the
       64 holds after ready and writes no record unless ready is high through them. A model
       needs no fs/2 term in steady state. Bin N/2 is scaled by 1/N.
     - th_sfdr at ss_hot; measurement test half (a known tone at fs/2); row model_match at
       every corner (the worst spur is HD3 at each, carried by the hold stage's curve)
   * - The model did not predict from block runs. Its hold-stage curve was fitted to the whole
       circuit, so model_match compared the circuit with a fit of itself, and its switch
       kernels gave -108 to -130 dBc for the pair alone where the extracted pair reads 79-84
       dBc. The datasheet's claim that the pair meets 72 dBc from 0.01-0.035 pF up was false
       (switch_sfdr reads 63.6 dBc at 0.2 pF).
     - serious
     - Every parameter comes from a block run: the hold curve from the hold stage's blocks
       (next case), each side's S1 pedestal against its input level from the pair alone onto
       2 pF, T's pedestal from the hold network with the pair driving B. The model's switch
       alone is compared with switch_sfdr. The load curve comes from transistor runs, and eq.
       (23) is printed as the gain condition it is.
     - rows model_switch_match and model_match at every corner; ``make switch-load`` (the
       pair against its load at tt, ss_hot and ff_hot, the model beside it)
   * - A hold curve from a fixture around the OTA had already failed twice (HD3 6 dB high with
       ideal bias, 25 dB low with gaybo_bias and the real CMFB), so a new fixture would have put
       model_match out of its 3 dB.
     - serious
     - The in-place run was cut down one block at a time at tt and ss_hot. Replacing the bias
       currents, the switch pair, the DAC, the CMFB or the clock generator moved E3 or E5 by
       more than 1 dB, because the curve read 48 ns into hold still carries each hold's
       common-mode step (S1's turn-off charge, taken back by the SC CMFB) and the loop's
       ringing. The block run keeps the hold stage's blocks and leaves out the FSM, the
       comparator and the divider. The in-place run stays in the bench model as its check.
     - row model_hold_check (HD3 of the two curves within 1.5 dB) at every corner; the cut-down
       runs in doc/failures.md (Model, entry 4)
   * - S1's pedestal applied at the model's one sampling instant would have put the model's
       SFDR about 22 dB under the whole circuit's at tt, because S2 opens first and the top
       plates keep their charge, so S1's pedestal never reaches the held output.
     - serious
     - Two sampling paths: the switch alone carries S1's pedestal at S1's opening, the whole
       circuit carries T's pedestal at S2's opening and the hold stage's curve.
     - row model_s1_pedestal (zeroing S1's pedestal moves the model's whole-circuit SFDR by at
       most 0.1 dB) at every corner, with model_switch_match and model_match
   * - The bootstrap's bottom-plate pull-down (mcn, on s1b) turned on while m9, gated by the
       boosted gp, still tied the plate to the input: the pin dipped 118-176 mV through its
       200 ohm source while S1 conducted, and that dip set the pair's SFDR alone (79.3 dBc at
       ff_hot, extracted).
     - serious
     - mcn moved to bhold, so it turns on at least 0.77 ns after m9 opens. The gate now falls onto the
       bottom plate through mgf (kp lifted to the top plate by a kick capacitor on s1b and by
       mkq), and the gate pull-down carries gate and floating capacitor to vss together.
     - rows mcn_after_m9 (switch_order: mcn's gate at 0.3 V at least 0.5 ns after m9 opens,
       clock generator's phases, every corner), switch_sfdr_budget and
       switch_sfdr_budget_mismatch (>= 86 dBc, extracted pair, every corner, 8 mismatch
       samples); switch_sfdr prints kick_p_mv and kick_n_mv
   * - With that fault removed, the wells' step to vss in hold is the largest error that the
       body tie adds: the pair with its body at vss read up to 5 dB better than the bulk-tied
       pair at tt, ss_hot and ff_hot, and 10 dB worse only at ss_cold (pair with mcn on bhold).
     - serious for the technique
     - Measured again on the repaired pair: the step reaches B through the main switch's drain
       area and gate-edge sidewall and costs it 1.65 dB at tt. A hold tie that pushes each well
       down by a fixed charge instead gained 2.7 dB at the worst corner on the schematic pair
       and beat the body at vss at every corner; it is recorded, not yet adopted, because the
       drawn pair and the rows at 1.9 V, -40 C have not been run with it.
     - ``make body-tie`` (schematic pair, tt and ss_hot, 4.84 and 24.84 MHz); the path and the
       hold tie's runs in doc/failures.md (switch pair, entry 20)
   * - About 85 mV of kick stays on the pin after the repair.
     - moderate
     - It is the main switch's own channel and overlap charge as its gate falls: a copy whose
       bottom plate was cut off from the pin at s1's edge kept -84 mV at tt, and only a slower
       gate edge lowered it, at a cost of 8-22 dB on the pair. Kept, and stated in the
       datasheet with the kick at S1's turn-on, which is charge sharing onto B.
     - kick_p_mv and kick_n_mv printed by switch_sfdr at every corner
   * - Drain-source voltage was not checked, and moving mcn to bhold left the top plate at
       vdd + |Vtp| against a discharged gate: m8 saw 2.26-2.44 V for about 1 ns a period.
       As built, m8 also reached 2.1-2.2 V for about 60 ps at turn-on.
     - serious
     - The turn-off above keeps every bootstrap device within the capacitor's own voltage; m9s
       at 0.6 um and m8 at 3 um keep the gate ahead of the top plate at turn-on, at the cost of
       a dip of the bottom plate to -0.05 to -0.20 V for about 50 ps there (listed in
       signoff/pending); the gate pull-down's cascode
       m7 is an lvt device, because as a standard one it saw 2.07 V (vin + Vth).
     - rows vds_max, vds_max_cal (every corner), vds_max_1v9_cold and vds_max_cal_1v9_cold
       (tt and ff at 1.9 V, -40 C), each naming the device that sets it
   * - Drawn units move the trim span under its limit: the OTA written as its drawn units gave
       trim_span 20.08 mV at ss_cold and 19.85-20.47 mV on 3 of 8 mismatch samples, because
       the tail then matches its diode and gm1 rises.
     - serious
     - The OTA and the trim DAC are now written as their drawn units (no m=). The DAC's
       current comes from five of the tail's own 8/1 units split into 77 equal legs, so its
       unit current is a ratio of counts to the tail's and tracks the pair's current in
       layout; the span was re-centred to keep at least 21.0 mV, 5 % over the limit, on the
       thinnest sample. Its steps grew (0.9 mV at tt), and th_offset's worst sample stays
       near half its limit.
     - rows trim_span_mismatch and trim_span_margin_mismatch (>= 21.0 mV, 8 samples, every
       corner), th_offset (16 samples a corner); sf 1.9 V -40 C run once from
       bench/crossings.toml with 8 samples; figures in the README from the CI run
   * - CI time breaks once a wide leaf is extracted: every finger becomes a device, and the
       split OTA took th_step from 122 to 265 CPU-s, which would put CI at 280-330 CPU-minutes.
     - serious
     - Measured first, leaf by leaf, with th_step at tt on one thread. The drawn hold network
       costs little as Magic extracts it (103.8 CPU-s against 98.5 on its schematic), so it is
       simulated as drawn. The OTA and the DAC written as units doubled the run (211 CPU-s),
       so every run simulates them from netlists that bench/fold_units.tcl folds at build
       time, each group of parallel units one instance with m and the group's mismatch
       (92 CPU-s, the same held values to the microvolt).
     - the CI run's wall and CPU time, printed by .ci/run, with the time of each bench in the
       README
