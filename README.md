# GAYBO

GAYBO is a 10 MS/s differential track-and-hold on SKY130 (1.8 V devices, one 1.7-1.9 V
supply, -40 to 85 C) that feeds the 12-bit SAR converter of a microcontroller. A 1.2 Vpp
differential input around 0.9 V, driven through 200 ohm, is sampled by a pair of bootstrapped,
bulk-tied nfet_01v8 switches onto two 2 pF MIM capacitors and held by a flip-around stage on a
fully differential folded-cascode OTA with switched-capacitor common-mode feedback. At every
reset release a SystemVerilog successive-approximation FSM trims the OTA's offset through a
6-bit current DAC on the folding nodes, reading a StrongARM comparator; it runs inside the
whole-circuit transient through ngspice's d_cosim with Verilator.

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
 ph1, ph2 -- clock generator -- p1e, s1/s1b (S1, 0.3-0.5 ns after p1e), bhold (S1's body), p2, s4, CMFB clocks
 ibias 10 uA -- bias -- OTA bias currents; vcmi and vocm from a res_high_po divider with MIM decoupling
```

Files: `spice/` one block a file (`gaybo_th.spice` is the top, wiring only, with the hold-stage
switches and the FSM's bridges), `rtl/` the FSM, its d_cosim wrapper and its RTL bench,
`bench/` the decks and command benches, `meas/` the Tcl measurements and their tests,
`signoff/` the sign-off configuration, `doc/` the datasheet, failures and review table.

## Results

Figures from `signoff sim signoff/gaybo.toml BENCH --corner C` on 2026-12-24, one run a bench
and corner, with the netlists of this commit: every analog block as transistors (schematic: the
switch pair is not drawn yet), the FSM in d_cosim. `make test` (CI) repeats every bench that a
row uses through `signoff run` (a clean-clone run gave the same figures to the digit); its verdict
is the sign-off, not this table. The block benches (ota_ac, ota_cmfb_tran, ota_noise,
cmp_decide, bias_startup, clkgen_edges, hold_ron) feed the datasheet and run through `signoff
sim` only: no row uses them.

| row | figure (bench) | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| switch_sfdr | SFDR of the pair, 2 pF a side (switch_sfdr) | >= 72 dBc | 80.8 | 83.4 | 83.5 | 80.0 | met on the schematic; pending until the pair is drawn and extracted |
| th_sfdr | whole-circuit SFDR, held output (th_sfdr) | >= 62 dBc | 95.4 | 82.6 | 70.1 | 99.5 | met on the schematic; pending until the pair is drawn and extracted |
| th_sfdr_tt (project) | the same at tt | >= 62 dBc | 95.4 | | | | met |
| vgs_max | largest gate-source or gate-drain, sampling path (th_sfdr) | <= 1.98 V | 1.876 | 1.794 | 1.774 | 1.954 | met (ff_hot: xm8n of the pair, kn to gn) |
| th_settle | error 40 ns into hold after a full-scale step (th_step) | <= 1.0 mV | 0.006 | 0.011 | 0.217 | 0.023 | met |
| th_offset | held offset after trim, worst of 16 mismatch samples (th_offset) | <= 1.5 mV | 0.550 | 0.398 | 0.728 | 0.682 | met |
| th_offset_pre | held offset at code 32, worst of 16 (th_offset) | printed | 4.02 | 3.56 | 4.01 | 4.37 | printed (stretch) |
| trim_span | trim span, input-referred, smaller side (trim_span) | >= 20 mV | 24.6 | 21.1 | 26.5 | 27.6 | met |
| th_ready | ready after reset release, power-up included (th_ready) | <= 10 us | 7.40 | 7.40 | 7.40 | 7.40 | met |
| no_early_valid | samples flagged valid before calibration ends (th_ready) | <= 0 | 0 | 0 | 0 | 0 | met |
| no_wrap | trim code wraps, RTL bench, three random starts (fsm) | <= 0 | 0 (no corner) | | | | met |
| th_noise | output noise in hold, sampled kT/C plus OTA, at 85 C (th_noise) | <= 180 uV | 149.1 | 144.4 | 144.4 | 155.9 | met |
| th_idd | supply current at 10 MS/s, reference included (th_supply) | <= 1.1 mA | 0.486 | | | | met |
| th_trim_powerup (project) | held offset after calibrating from power-up, +/-10 mV OTA offset inserted (th_ready_trim) | <= 1.5 mV | 0.457 | 0.262 | 0.302 | 0.365 | met |
| vgs_max_cal (project) | largest gate-source or gate-drain through power-up and calibration (th_ready) | <= 1.98 V | 1.876 | 1.799 | 1.774 | 1.969 | met (ff_hot: xm8p of the pair, gate to drain) |
| model_match | model SFDR against the whole circuit | <= 3 dB | | | | | pending: the model is not built yet |
| model_sfdr | model SFDR at tt (stretch) | >= 70 dBc | | | | | pending: the model is not built yet |

The open items, each with its reason, are in `signoff/pending`, which `make test` prints.
Design failures met on the way are in `doc/failures.md`; the review table, each failing
case with its fix and the run that covers it, is `doc/design_review.rst`; the datasheet is `doc/datasheet.md`.

### Simulation time (design review, finding 6)

Whole-circuit transient on one thread, measured from the runs above: th_sfdr (reltol 1e-4,
0.5 ns largest step, needed for the 64 held samples) 154 s for 7.2 us simulated, 21 s per us;
th_offset (reltol 1e-4, 1 ns step) about 91 s for its two runs (9 us), 10 s per us. The plan's
bound is 20 s per us: th_sfdr is 7 % over it, at a cost of 4 runs; th_offset, which is 64
samples of two runs, is within it. All whole-circuit benches at all corners, th_offset's 64
samples included, took 25 minutes of wall time on 8 cores when started together.
A clean-clone `.ci/run` of commit 77fbef3 (2026-12-24, 8 cores, empty HOME, with a copy of shared/
beside it) took 18.6 minutes of wall time, 1115 s of it in `make test`, and ended on SIGNOFF OPEN;
its figures were those of the table to the digit.

## Use

On a fresh machine of this kind (Debian, with ngspice 45, Verilator, Tcl and the SKY130 kit in
`$PDK_ROOT`), two commands do all the set-up:

    make         # the main job: the whole circuit at tt (th_sfdr), its SFDR, doc/plots/th_sfdr_tt.png
    make test    # the measurement tests, then `signoff run signoff/gaybo.toml`; prints signoff/pending

`make` builds the FSM's d_cosim library into `build/cosim` (Verilator through `ngspice vlnggen`)
and installs matplotlib from PyPI into `build/venv` for the plot. `.ci/run` installs the Debian
packages it uses and calls `make test`.

GAYBO needs the tool `signoff` (the project's sign-off command, on PATH). Only `SIGNOFF PASS` on
its last line is signed off; `SIGNOFF OPEN` means that every failure is on `signoff/pending`,
with its reason, and `make test` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.
