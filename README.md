# GAYBO

GAYBO is a 10 MS/s differential track-and-hold on SKY130 (1.8 V devices, one 1.7-1.9 V
supply, -40 to 85 C) that feeds the 12-bit SAR converter of a microcontroller. A 1.2 Vpp
differential input around 0.9 V, driven through 200 ohm, is sampled by a pair of bootstrapped,
bulk-tied nfet_01v8 switches onto two 2 pF MIM capacitors and held by a flip-around stage on a
fully differential folded-cascode OTA with switched-capacitor common-mode feedback. At every
reset release a SystemVerilog successive-approximation FSM trims the OTA's offset through a
6-bit current DAC on the folding nodes, reading a StrongARM comparator; it runs inside the
whole-circuit transient through ngspice's d_cosim with Verilator.

Each switch's body is tied to its source while it tracks, so its threshold does not follow the
input. Against the same switch with its body at vss, the tie buys 3.3 dB (tt) and 7.9 dB
(ss_hot) on the pair alone at 24.84 MHz, where the input moves fast, and costs it 1.1 and
2.9 dB at the specified 4.84 MHz, where the wells' step to vss in hold is the larger error. The
whole circuit reads the same within 0.5 dB at 4.84 MHz, where the hold stage sets it, and gains
1.2 to 1.4 dB at 24.84 MHz (`make body-tie`, schematic pair, doc/datasheet.md). The bootstrap's turn-off keeps every device within the boost
capacitor's own voltage and never pulls the input through the capacitor.

```
 vinp -200R- S1+ --- B+ --+--||-- T+ --+-- S2+ (p1e) -- vcmi ~0.5 V
          (bootstrapped,  |  Cs+ 2 pF  |
           bulk-tied)     |            +----------> OTA inp    folded cascode, PMOS lvt pair,
                          +-- S3+ (p2) ---- outp <-- OTA outp  SC CMFB to vocm = 20/36 vdd,
                          +-- S3- (p2) ---- outn <-- OTA outn  6-bit trim DAC on the folding nodes
 vinn -200R- S1- --- B- --+--||-- T- --+----------> OTA inn
                             Cs- 2 pF  +-- S2- (p1e) -- vcmi
 S2x: T+ to T- (p1e)       S4: outp to outn ((ph1 and not cal) or ota_rst), rail-driven lvt gate
 outp/outn -- StrongARM (ph2 and cmp_en) -- cmp -- cal FSM (rtl/, d_cosim) -- trim[5:0], cal, ota_rst, ready
 ph1, ph2 -- clock generator -- p1e, s1/s1b (S1 just after p1e), bhold (S1's wells), p2, s4, CMFB clocks
 ibias 10 uA -- bias -- OTA bias currents; vcmi and vocm from a res_high_po divider with MIM decoupling
```

Files: `spice/` one block a file (`gaybo_th.spice` is the top, with the FSM's bridges;
`gaybo_hold_network.spice` holds the sampling capacitors and the hold-stage switches;
`gaybo_switch_well.spice` the junctions of the drawn pair's isolated wells; the OTA and the trim
DAC are written as their drawn units, typed out by `gaybo_units.py`), `layout/` the Magic
scripts that draw the switch pair and the hold network, `rtl/` the FSM, its d_cosim wrapper and
its benches, `model/` the real-number model, its testbenches and its parameter extraction,
`flow/` the FSM's OpenROAD flow on sky130hd with Magic and Netgen checks, `bench/` the decks,
the command benches and the script that folds parallel units for the whole-circuit runs,
`meas/` the Tcl measurements and their tests, `tests/cases/` the test inputs and the planted
faults, `signoff/` the three sign-off configurations, `doc/` the datasheet, the model's long
records, the review table and the failure notes.

## Results

Figures from the CI run of commit e3dc412 on a clean clone (2026-12-26, `.ci/run`, 8 cores):
`signoff run` of signoff/gaybo.toml, signoff/gaybo_switch_pair.toml and
signoff/gaybo_hold_network.toml through `make test`. Views: "extracted" is Magic's C-only
extraction of a drawn leaf; "extracted leaves" means the whole circuit with the switch pair (its well
junctions beside it as a schematic) and the hold network extracted, the OTA and the trim DAC
written as their drawn units and simulated folded (`make fold`), and every other block a
transistor-level schematic, with the FSM in d_cosim; "units, folded" is a block bench of the
OTA or the DAC so. The model's figures are the real-number model's, from parameters that its
block runs extract at the same corner. The verdicts of the three runs are the sign-off, not
this table.

| row | figure (bench) | limit | tt | ss_cold | ss_hot | ff_hot | view | status |
|---|---|---|---|---|---|---|---|---|
| switch_sfdr | SFDR of the pair alone, 2 pF a side (switch_sfdr) | >= 72 dBc | 95.21 | 109.46 | 99.12 | 96.03 | extracted | met |
| th_sfdr | whole-circuit SFDR, held output (th_sfdr) | >= 62 dBc | 103.79 | 100.05 | 85.60 | 97.37 | extracted leaves | met |
| th_sfdr_tt | the same at tt alone | >= 62 dBc | 103.79 | | | | extracted leaves | met |
| vgs_max | largest gate-source or gate-drain, sampling path (th_sfdr) | <= 1.98 V | 1.840 | 1.925 | 1.759 | 1.932 | extracted leaves | met |
| th_settle | error 40 ns into hold after a full-scale step (th_step) | <= 1.0 mV | 0.001 | 0.033 | 0.044 | 0.008 | extracted leaves | met |
| th_offset | held offset after trim, worst of 16 mismatch samples (th_offset) | <= 1.5 mV | 0.622 | 0.458 | 0.710 | 0.757 | extracted leaves | met |
| th_offset_pre | held offset at code 32, worst of 16 (th_offset) | printed | 3.25 | 3.01 | 3.25 | 3.48 | extracted leaves | printed (stretch) |
| trim_span | trim span, input-referred, smaller side (trim_span) | >= 20 mV | 27.52 | 22.49 | 29.87 | 31.51 | units, folded | met |
| th_ready | ready after reset release, power-up included (th_ready) | <= 10 us | 7.40 | 7.40 | 7.40 | 7.40 | extracted leaves | met |
| no_early_valid | samples flagged valid before calibration ends (th_ready) | <= 0 | 0 | 0 | 0 | 0 | extracted leaves | met |
| no_wrap | trim code wraps, the FSM's bench around the model, three random starts (fsm) | <= 0 | 0 (no corner) | | | | logic | met |
| th_noise | output noise in hold, sampled kT/C plus OTA, at 85 C (th_noise) | <= 180 uV | 144.3 | 140.2 | 140.2 | 150.8 | extracted leaves | met |
| th_idd | supply current at 10 MS/s, reference included (th_supply) | <= 1.1 mA | 0.530 | | | | extracted leaves | met |
| hold_pm | phase margin of the hold loop, DAC on the folding nodes (ota_ac) | >= 60 deg | 73.7 | 71.0 | 73.9 | 74.9 | units, folded | met |
| cmfb_settle | output CM against vocm 2 us after power-up (ota_cmfb_tran) | -20 .. 20 mV | -0.24 | -1.39 | 6.26 | -1.55 | units, folded | met |
| fsm_bench | failures in the FSM's bench around the model (fsm) | <= 0 | 0 (no corner) | | | | logic | met |
| model_match | \|model SFDR - whole-circuit SFDR\| at 4.84 MHz full scale (model) | <= 3 dB | 0.88 | 1.87 | 0.13 | 0.20 | model against extracted leaves | met |
| model_sfdr | model SFDR at tt, stretch (model) | >= 70 dBc | 104.77 | | | | model | met |
| fsm_reset | unknown outputs in the reset test, RTL and gate level, Icarus (fsm_reset) | <= 0 | 0 (no corner) | | | | logic | met |
| fsm_routed | DRC, Magic DRC, antenna, unrouted and LVS violations of the routed FSM (fsm_flow) | <= 0 | 0 (no corner) | | | | logic, sky130hd | met |
| fsm_slack_slow | worst slack at ss_100C_1v60, 5% derate (fsm_flow) | >= 0 ns | 0.831 | | | | logic, routed | met |
| fsm_slack_fast | worst slack at ff_n40C_1v95, 5% derate (fsm_flow) | >= 0 ns | 0.226 | | | | logic, routed | met |

Rows of the project's own, in signoff/gaybo.toml and signoff/gaybo_hold_network.toml:

| row | figure (bench) | limit | tt | ss_cold | ss_hot | ff_hot | view | status |
|---|---|---|---|---|---|---|---|---|
| hold_pedestal_nl | the hold network alone between ideal parts: held error's largest distance from its straight line over 13 DC levels (hold_pedestal) | <= -90 dBc | -167.6 | -167.7 | -168.3 | -159.1 | extracted | met |
| switch_sfdr_budget | the pair's share of the SFDR budget (switch_sfdr) | >= 86 dBc | 95.21 | 109.46 | 99.12 | 96.03 | extracted | met |
| switch_sfdr_budget_mismatch | the same, worst of 8 mismatch samples (switch_sfdr) | >= 86 dBc | 94.27 | 99.49 | 97.34 | 94.90 | extracted | met |
| mcn_after_m9 | bottom-plate pull-down's gate up after the bottom-plate tie m9 opens, least of 10 turn-offs (switch_order) | >= 0.5 ns | 1.15 | 1.76 | 1.74 | 0.77 | extracted | met |
| vds_max | largest drain-source, sampling path (th_sfdr) | <= 1.98 V | 1.873 | 1.943 | 1.932 | 1.921 | extracted leaves | met |
| vds_max_cal | the same through power-up and calibration (th_ready) | <= 1.98 V | 1.873 | 1.943 | 1.932 | 1.922 | extracted leaves | met |
| vgs_max_1v9_cold | vgs_max at 1.9 V, -40 C (th_sfdr) | <= 1.98 V | 1.952 | **2.019** (ss) | | 1.932 (ff) | extracted leaves | pending (ss) |
| vgs_max_cal_1v9_cold | vgs_max_cal at 1.9 V, -40 C (th_ready) | <= 1.98 V | 1.957 | **2.017** (ss) | | 1.935 (ff) | extracted leaves | pending (ss) |
| vds_max_1v9_cold | vds_max at 1.9 V, -40 C (th_sfdr) | <= 1.98 V | 1.952 | **2.019** (ss) | | 1.932 (ff) | extracted leaves | pending (ss) |
| vds_max_cal_1v9_cold | vds_max_cal at 1.9 V, -40 C (th_ready) | <= 1.98 V | 1.957 | **2.017** (ss) | | 1.935 (ff) | extracted leaves | pending (ss) |
| first_valid | first 8 valid samples against a sine fitted to the next 32, full-scale input through calibration (th_ready) | <= 1.0 mV | 0.054 | 0.096 | 0.096 | 0.033 | extracted leaves | met |
| th_trim_powerup | held offset after calibrating from power-up, +/-10 mV OTA offset inserted (th_ready_trim) | <= 1.5 mV | 0.419 | 0.047 | 0.609 | 0.194 | extracted leaves | met |
| vgs_max_cal | largest gate-source or gate-drain through power-up and calibration (th_ready) | <= 1.98 V | 1.843 | 1.925 | 1.759 | 1.932 | extracted leaves | met |
| switch_sfdr_mismatch | switch_sfdr, worst of 8 mismatch samples (switch_sfdr) | >= 72 dBc | 94.27 | 99.49 | 97.34 | 94.90 | extracted | met |
| th_sfdr_mismatch | th_sfdr, worst of 4 mismatch samples (th_sfdr) | >= 62 dBc | 100.85 | | | | extracted leaves | met |
| trim_span_mismatch | trim_span, worst of 8 mismatch samples (trim_span) | >= 20 mV | 27.15 | 22.15 | 29.51 | 31.11 | units, folded | met |
| trim_span_margin_mismatch | the same against 5 % over the limit | >= 21.0 mV | 27.15 | 22.15 | 29.51 | 31.11 | units, folded | met |
| model_switch_match | \|model's switch alone - switch_sfdr\|, 2 pF a side (model) | <= 3 dB | 0.36 | 2.54 | 0.30 | 0.92 | model against extracted pair | met |
| model_s1_pedestal | model's whole-circuit SFDR moved by zeroing S1's pedestal (model) | <= 0.1 dB | 0.00 | 0.00 | 0.00 | 0.00 | model | met |
| model_hold_check | \|HD3 of the hold curve, block run - in place\| (model) | <= 1.5 dB | 0.10 | 0.16 | 0.03 | 0.07 | extracted leaves | met |

The rows at 1.9 V, -40 C run at tt, ff and ss processes (the ss column above is ss at 1.9 V,
-40 C with high passives). At ss the gate of S1 lags its boost capacitor's top plate as S1
closes, and mkq's gate-source and m8's drain-source reach 2.017-2.019 V; the four rows stand in
`signoff/pending` with those figures; three sizes tried on the schematic pair only moved the
stress to the gate pull-down's cascode (doc/failures.md, switch pair, entry 21).

The drawn pair's own configuration signs off with zero DRC errors, an LVS match (46 devices),
an area of 3616 um2 (70.9 x 50.2 um) and two planted faults caught (a via left out of the
drawing, caught by LVS; the well junctions reversed, caught by switch_sfdr). The hold network's
signs off with zero DRC errors, an LVS match (25 devices, its 28 dummies shorted), an area of
11346 um2 (120.0 x 93.6 um) and one planted fault caught (the dummies' shorting sheet left out,
caught by LVS). The whole circuit's configuration catches two more: the OTA's NMOS cascode
units drawn at L = 3 um (hold_pm, 51.7 to 56.6 degrees) and the FSM's ota_rst left out of
trials 2 to 6 (fsm_bench). `signoff/pending`, which `make test` prints, holds the four rows
above and three open items that are no row of the specification: a tool limit of the kit's
well diode, the sampling path's gate-bulk and junction voltages, which no bench measures yet,
and the bottom plate's dip at S1's turn-on. The datasheet is `doc/datasheet.md` and the model's
long records are in `doc/model_records.md`. The review table, with each failing case, its fix
and the run that covers it, is `doc/design_review.rst`. Design failures met on the way are in
`doc/failures.md`.

The CI run took 24.8 minutes of wall time and 187.0 CPU-minutes for `make test` on 8 cores
(`.ci/run` prints both). signoff/gaybo_switch_pair.toml and signoff/gaybo_hold_network.toml
ended SIGNOFF PASS, signoff/gaybo.toml SIGNOFF OPEN (every failure is on `signoff/pending`:
the four rows at ss, 1.9 V, -40 C). `signoff run --release` was not run. An earlier clean-clone
run of commit 1ae1db2, before those rows also ran at ss and before ota_ac carried the DAC, ended
SIGNOFF PASS for all three in 24.3 minutes and 178.5 CPU-minutes. A later clean-clone run, of
commit 39151f1 (after e3dc412: docs, the reasons in signoff/pending and one least-squares fit
shared by the model's extraction and meas/pedestal.tcl), gave the same verdicts and the same
figures in 26.1 minutes and 197.4 CPU-minutes: the same work takes 5 % more or less from run
to run here, so CI keeps only a few CPU-minutes of the 200-minute budget in hand.

Where the CI time goes, per bench, from the run folders of the CI run (each run's first file to
its last, one ngspice thread a run; the sum, 184.6 minutes, sits within the 187.0 CPU-minutes
that `make test` used):

| bench | runs | minutes | what a run is |
|---|---|---|---|
| model | 4 | 58.2 | block-run extraction, the model's records, its own whole-circuit th_sfdr at reltol 1e-5, the pair alone and the hold curve in place |
| th_offset | 64 | 40.8 | 16 mismatch samples a corner, calibration and fixed-code runs |
| th_sfdr | 11 | 29.5 | four corners, four mismatch samples at tt, 1.9 V, -40 C at tt, ss and ff |
| th_ready | 7 | 18.2 | four corners and 1.9 V, -40 C at tt, ss and ff |
| switch_sfdr | 40 | 14.4 | four corners and 8 mismatch samples each; four more in the pair's configuration |
| th_ready_trim | 4 | 7.1 | power-up calibration with +/-10 mV inserted |
| th_step | 4 | 5.9 | full-scale step |
| switch_order, fsm_flow, trim_span, ota_cmfb_tran, th_supply, hold_pedestal, fsm, th_noise, ota_ac, fsm_reset | 60 | 10.5 | block benches, the logic and the hold network alone |

What drawing and units cost a whole-circuit run, th_step at tt on one thread: 98.5 CPU-s with
the hold network as its schematic, 103.8 with it extracted; with the OTA and the DAC written as
units, 211 CPU-s simulated as they are and 92 folded, with the same held values
(doc/datasheet.md, The drawn hold network; doc/design_review.rst).

## Use

On a fresh machine of this kind (Debian, with ngspice 45, Verilator, Magic, Tcl and the SKY130
kit in `$PDK_ROOT`), two commands do all the set-up:

    make         # the main job: the whole circuit at tt (th_sfdr), its SFDR, doc/plots/th_sfdr_tt.png
    make test    # the measurement tests, then the three sign-off configurations; prints signoff/pending

Runs too long for CI are make targets, with their figures in the docs:

| target | what it runs | figures in |
|---|---|---|
| `make model-records`, `make th-sfdr-points`, `make records-plots` | the model's SFDR against frequency and amplitude at every corner, a long spectrum, calibration over 1000 drawn offsets a corner; the whole circuit at four other input frequencies | doc/model_records.md |
| `make th-reset` | the whole circuit at tt with reset asserted after ready and again in the search | doc/datasheet.md (Logic) |
| `make curves` | th_step and th_ready at tt, for the datasheet's step and calibration curves | doc/datasheet.md (Curves) |
| `make switch-load` | switch_sfdr on the extracted pair with 0.2, 0.5, 1, 2 and 4 pF a side at tt, ss_hot and ff_hot, the model's switch alone beside each | doc/datasheet.md (Load capacitance) |
| `make body-tie` | switch_sfdr and th_sfdr with the main switches' body at vss beside the product, schematic pair, at 4.84 and 24.84 MHz, tt and ss_hot, the model's switch alone beside each | doc/datasheet.md (What the body tie buys) |

`make` builds the FSM's d_cosim library into `build/cosim` (Verilator through `ngspice vlnggen`),
draws the switch pair and the hold network into `build/layout` (Magic), folds the OTA's and the
trim DAC's units into `build/fold` and installs matplotlib from PyPI into `build/venv` for the
plot. `make layout` also redraws both pictures. `.ci/run` installs
the Debian packages it uses and calls `make test`.

GAYBO needs the tool `signoff` (the project's sign-off command, on PATH). Only `SIGNOFF PASS` on
its last line is signed off; `SIGNOFF OPEN` means that every failure is on `signoff/pending`,
with its reason, and `make test` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.
