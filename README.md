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

Figures from the CI run of commit b08a8fd on a clean clone (2026-12-25, `.ci/run`, 8 cores):
`signoff run signoff/gaybo.toml` and `signoff run signoff/gaybo_switch_pair.toml` through
`make test`. The switch pair is drawn and simulated as Magic's C-only extraction (extracted),
with its well junctions beside it as a schematic; every other block is a transistor-level
schematic, and the FSM runs in d_cosim. The model's figures are the real-number model's, from
parameters that its block runs extract at the same corner. The verdict of the two runs is the
sign-off, not this table.

| row | figure (bench) | limit | tt | ss_cold | ss_hot | ff_hot | view | status |
|---|---|---|---|---|---|---|---|---|
| switch_sfdr | SFDR of the pair alone, 2 pF a side (switch_sfdr) | >= 72 dBc | 95.21 | 109.46 | 99.12 | 96.03 | extracted | met |
| th_sfdr | whole-circuit SFDR, held output (th_sfdr) | >= 62 dBc | 103.86 | 104.38 | 84.96 | 95.22 | extracted pair | met |
| th_sfdr_tt | the same at tt alone | >= 62 dBc | 103.86 | | | | extracted pair | met |
| vgs_max | largest gate-source or gate-drain, sampling path (th_sfdr) | <= 1.98 V | 1.840 | 1.924 | 1.758 | 1.933 | extracted pair | met |
| th_settle | error 40 ns into hold after a full-scale step (th_step) | <= 1.0 mV | 0.008 | 0.012 | 0.058 | 0.013 | extracted pair | met |
| th_offset | held offset after trim, worst of 16 mismatch samples (th_offset) | <= 1.5 mV | 0.575 | 0.397 | 0.632 | 0.580 | extracted pair | met |
| th_offset_pre | held offset at code 32, worst of 16 (th_offset) | printed | 4.32 | 3.80 | 4.47 | 4.70 | extracted pair | printed (stretch) |
| trim_span | trim span, input-referred, smaller side (trim_span) | >= 20 mV | 24.63 | 21.06 | 26.45 | 27.60 | schematic | met |
| th_ready | ready after reset release, power-up included (th_ready) | <= 10 us | 7.40 | 7.40 | 7.40 | 7.40 | extracted pair | met |
| no_early_valid | samples flagged valid before calibration ends (th_ready) | <= 0 | 0 | 0 | 0 | 0 | extracted pair | met |
| no_wrap | trim code wraps, the FSM's bench around the model, three random starts (fsm) | <= 0 | 0 (no corner) | | | | logic | met |
| th_noise | output noise in hold, sampled kT/C plus OTA, at 85 C (th_noise) | <= 180 uV | 148.4 | 143.7 | 143.7 | 155.1 | schematic | met |
| th_idd | supply current at 10 MS/s, reference included (th_supply) | <= 1.1 mA | 0.493 | | | | extracted pair | met |
| hold_pm | phase margin of the hold loop (ota_ac) | >= 60 deg | 72.2 | 69.1 | 72.3 | 73.8 | schematic | met |
| cmfb_settle | output CM against vocm 2 us after power-up (ota_cmfb_tran) | -20 .. 20 mV | 0.25 | -0.12 | 10.68 | 0.10 | schematic | met |
| fsm_bench | failures in the FSM's bench around the model (fsm) | <= 0 | 0 (no corner) | | | | logic | met |
| model_match | \|model SFDR - whole-circuit SFDR\| at 4.84 MHz full scale (model) | <= 3 dB | 0.12 | 2.62 | 0.94 | 0.24 | model against extracted pair | met |
| model_sfdr | model SFDR at tt, stretch (model) | >= 70 dBc | 104.7 | | | | model | met |
| fsm_reset | unknown outputs in the reset test, RTL and gate level, Icarus (fsm_reset) | <= 0 | 0 (no corner) | | | | logic | met |
| fsm_routed | DRC, Magic DRC, antenna, unrouted and LVS violations of the routed FSM (fsm_flow) | <= 0 | 0 (no corner) | | | | logic, sky130hd | met |
| fsm_slack_slow | worst slack at ss_100C_1v60, 5% derate (fsm_flow) | >= 0 ns | 0.831 | | | | logic, routed | met |
| fsm_slack_fast | worst slack at ff_n40C_1v95, 5% derate (fsm_flow) | >= 0 ns | 0.226 | | | | logic, routed | met |

Rows of the project's own, in signoff/gaybo.toml:

| row | figure (bench) | limit | tt | ss_cold | ss_hot | ff_hot | view |
|---|---|---|---|---|---|---|---|
| switch_sfdr_budget | the pair's share of the SFDR budget (switch_sfdr) | >= 86 dBc | 95.21 | 109.46 | 99.12 | 96.03 | extracted |
| switch_sfdr_budget_mismatch | the same, worst of 8 mismatch samples (switch_sfdr) | >= 86 dBc | 94.27 | 99.49 | 97.34 | 94.90 | extracted |
| mcn_after_m9 | bottom-plate pull-down's gate up after the bottom-plate tie m9 opens, least of 10 turn-offs (switch_order) | >= 0.5 ns | 1.15 | 1.76 | 1.74 | 0.77 | extracted |
| vds_max | largest drain-source, sampling path (th_sfdr) | <= 1.98 V | 1.873 | 1.943 | 1.931 | 1.921 | extracted pair |
| vds_max_cal | the same through power-up and calibration (th_ready) | <= 1.98 V | 1.872 | 1.943 | 1.931 | 1.922 | extracted pair |
| vds_max_1v9_cold | vds_max at 1.9 V, -40 C (th_sfdr) | <= 1.98 V | 1.952 | | | 1.932 (ff) | extracted pair |
| vds_max_cal_1v9_cold | vds_max_cal at 1.9 V, -40 C (th_ready) | <= 1.98 V | 1.958 | | | 1.936 (ff) | extracted pair |
| first_valid | first 8 valid samples against a sine fitted to the next 32, full-scale input through calibration (th_ready) | <= 1.0 mV | 0.051 | 0.089 | 0.090 | 0.030 | extracted pair |
| th_trim_powerup | held offset after calibrating from power-up, +/-10 mV OTA offset inserted (th_ready_trim) | <= 1.5 mV | 0.402 | 0.131 | 0.241 | 0.328 | extracted pair |
| vgs_max_cal | largest gate-source or gate-drain through power-up and calibration (th_ready) | <= 1.98 V | 1.844 | 1.923 | 1.758 | 1.933 | extracted pair |
| vgs_max_1v9_cold | vgs_max at 1.9 V, -40 C (th_sfdr) | <= 1.98 V | 1.952 | | | 1.932 (ff) | extracted pair |
| vgs_max_cal_1v9_cold | vgs_max_cal at 1.9 V, -40 C (th_ready) | <= 1.98 V | 1.958 | | | 1.936 (ff) | extracted pair |
| switch_sfdr_mismatch | switch_sfdr, worst of 8 mismatch samples (switch_sfdr) | >= 72 dBc | 94.27 | 99.49 | 97.34 | 94.90 | extracted |
| th_sfdr_mismatch | th_sfdr, worst of 4 mismatch samples (th_sfdr) | >= 62 dBc | 98.92 | | | | extracted pair |
| trim_span_mismatch | trim_span, worst of 8 mismatch samples (trim_span) | >= 20 mV | 24.34 | 20.80 | 26.17 | 27.29 | schematic |
| model_switch_match | \|model's switch alone - switch_sfdr\|, 2 pF a side (model) | <= 3 dB | 0.36 | 2.54 | 0.30 | 0.92 | model against extracted pair |
| model_s1_pedestal | model's whole-circuit SFDR moved by zeroing S1's pedestal (model) | <= 0.1 dB | 0.00 | 0.00 | 0.00 | 0.00 | model |
| model_hold_check | \|HD3 of the hold curve, block run - in place\| (model) | <= 1.5 dB | 0.01 | 0.37 | 0.04 | 0.05 | schematic, extracted pair |

The drawn pair's own configuration signs off with zero DRC errors, an LVS match (46 devices),
an area of 3616 um2 (70.9 x 50.2 um) and two planted faults caught (a via left out of the
drawing, caught by LVS; the well junctions reversed, caught by switch_sfdr). The whole
circuit's configuration catches two more: the OTA's NMOS cascodes drawn at L = 3 um (hold_pm)
and the FSM's ota_rst left out of trials 2 to 6 (fsm_bench). Three open items, none of them
a row of the specification, are in `signoff/pending`, which `make test` prints: a tool limit of
the kit's well diode, the sampling path's gate-bulk and junction voltages, which no bench
measures yet, and the bottom plate's dip at S1's turn-on. The datasheet is
`doc/datasheet.md` and the model's long records are in `doc/model_records.md`. The review
table, with each failing case, its fix and the run that covers it, is `doc/design_review.rst`.
Design failures met on the way are in `doc/failures.md`.

The CI run took 26.4 minutes of wall time and 196.3 CPU-minutes for `make test` on 8 cores;
`.ci/run` prints both. Both signoff/gaybo_switch_pair.toml and signoff/gaybo.toml ended
SIGNOFF PASS. A second clean-clone run, of commit a748296 (after b08a8fd only docs, comments
and signoff/pending changed), also ended SIGNOFF PASS and took 27.1 minutes and 202.0
CPU-minutes, 2 over the 200 CPU-minute budget: CI sits at the edge of that budget. `signoff run
--release` was not run on either commit.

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
