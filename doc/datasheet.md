# GAYBO datasheet

GAYBO is a 10 MS/s differential track-and-hold that feeds the 12-bit SAR converter of a
microcontroller on SKY130, with 1.8 V devices on one 1.7-1.9 V supply from -40 to 85 C. A pair
of bootstrapped nfet_01v8 switches, each with its body tied to its source while it tracks,
samples the input onto two 2 pF MIM capacitors. A flip-around stage on a folded-cascode OTA
holds the sample for the converter. At every reset release an FSM trims the OTA's offset
through a 6-bit current DAC, reading a StrongARM comparator.

## Pins

The top cell is gaybo_th (spice/gaybo_th.spice).

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.7-1.9 V |
| vinp, vinn | in | 1.2 Vpp differential around 0.9 V, each driven through 200 ohm |
| outp, outn | out | held differential voltage, valid in ph2 once ready; 2 pF load each; common mode 20/36 vdd |
| ph1, ph2 | in | 10 MHz two-phase non-overlapping clock, 200 ps edges, >= 1 ns gaps; ph1 track, ph2 hold |
| ibias | in | 10 uA, sunk by the pin from a source at vdd |
| rst_n | in | active-low reset, asynchronous in, synchronous out; calibration starts at release |
| test | in | at reset release: trim code 32, no search |
| ready | out | samples valid; 0 while rst_n is low and until calibration has ended |
| trim5..trim0 | out | offset-binary trim code, 32 = no trim |

## Normal operation

In ph1, S2 and S2x hold the top plates of the sampling capacitors at vcmi (~0.5 V) while S1
tracks the input onto their bottom plates, and S4 shorts the outputs. The falling edge of p1e,
two gates after ph1's, opens S2 and is the sampling instant (bottom-plate sampling). S1 opens
0.3-0.5 ns later and its body goes to vss at least 1 ns after that, so the p-well junction is
never forward-biased. In ph2, S3 connects the bottom plates to the outputs, and the OTA puts the
sampled differential voltage there, with its offset trimmed out. The converter reads the held
value late in ph2.

S1 is bootstrapped: a 1 pF MIM capacitor, charged to about vdd in hold, is placed between the
switch's source and gate in track, so its gate-source voltage stays constant over the input
range. Its body is tied to its source through a small switch in the same isolated p-well, so
the threshold does not follow the input. What is left of the distortion is the switch's
on-resistance against the 2 pF load and the junction charge of its drain, which the
differential pair cancels to second order.

## Calibration

After reset release the FSM waits for the bias and the CMFB to settle, then runs a
successive-approximation search of the trim code with the OTA open loop and its inputs
shorted through S2 and S2x. Each bit gets eight clock cycles: one with S4 closed, so every
trial integrates from zero, six of open-loop integration, and one in which the comparator
fires. The search sets or clears one bit per trial and never counts, so the code cannot wrap.
Ready rises after calibration, once the bootstrap and the sampling capacitors carry a real
sample.

## Key parameters

Min, typical (tt) and max over the four corners of the specification, from the CI run of
commit bfe230f named in the README. "Extracted pair" means the switch pair as Magic's C-only
extraction with every other block as a schematic.

| parameter | min | typ | max | limit | view, bench |
|---|---|---|---|---|---|
| SFDR, whole circuit, 4.84 MHz full scale | 84.8 dBc (ss_hot) | 102.6 dBc | 102.6 dBc | >= 62 dBc | extracted pair, th_sfdr |
| SFDR, switch pair alone, 2 pF a side | 79.3 dBc (ff_hot) | 79.7 dBc | 83.7 dBc | >= 72 dBc | extracted, switch_sfdr |
| settling error 40 ns into hold, full-scale step | 0.008 mV | 0.011 mV | 0.062 mV (ss_hot) | <= 1 mV | extracted pair, th_step |
| held offset after trim, 16 mismatch samples a corner | 0.004 mV | | 0.655 mV (ff_hot) | <= 1.5 mV | extracted pair, th_offset |
| held offset before trim, same samples | 0.016 mV | | 4.88 mV | printed | extracted pair, th_offset |
| first 8 valid samples after calibration | 0.038 mV | 0.067 mV | 0.119 mV (ss_hot) | <= 1 mV (project) | extracted pair, th_ready |
| trim span, input-referred, smaller side | 21.06 mV (ss_cold) | 24.63 mV | 27.60 mV | >= 20 mV | schematic, trim_span |
| ready after reset release | 7.40 us | 7.40 us | 7.40 us | <= 10 us | extracted pair, th_ready |
| output noise in hold at 85 C (estimate from .noise) | 143.7 uV | 148.2 uV | 155.0 uV (ff_hot) | <= 180 uV | schematic, th_noise |
| supply current at 10 MS/s | | 0.492 mA | | <= 1.1 mA | extracted pair, th_supply |
| largest gate voltage, sampling path | 1.720 V | 1.822 V | 1.922 V (ff_hot) | <= 1.98 V | extracted pair, th_sfdr and th_ready |
| largest gate voltage at 1.9 V, -40 C | | 1.926 V | 1.934 V (sf) | <= 1.98 V | extracted pair, th_sfdr and th_ready |
| hold-loop phase margin | 69.1 deg (ss_cold) | 72.2 deg | 73.8 deg | >= 60 deg | schematic, ota_ac |
| model SFDR against the whole circuit's, same stimulus | 0.16 dB (ff_hot) | 1.00 dB | 2.32 dB (ss_cold) | <= 3 dB | model, model |
| model SFDR at tt | | 103.6 dBc | | >= 70 dBc (stretch) | model, model |
| FSM slack, 5% derate | 0.226 ns (fast) | | 0.831 ns (slow) | >= 0 ns | routed, fsm_flow |
| switch pair area | | 3616 um2 | | | drawn, 70.9 x 50.2 um |

## Model

model/gaybo_th_model.sv is a real-number SystemVerilog model of the whole track-and-hold. It
has four parts:

- **Track.** Each side of the switch follows the Volterra paper on the bootstrap switch. The
  kernels V1, V2, V3 are integrated in the time domain, as eq. (13), from the measured
  on-conductance g(v) = G0 + G1 v + G2 v^2 + G3 v^3. The bench's 200 ohm source is folded into
  an effective conductance, and the square-law term is kept. The closed forms (14)-(16) and
  (20)-(22), with eq. (5), give the analysis figures below.
- **Sampling.** Each side is sampled when p1e opens S2. The top plate sits Ron_S2 Cs dV/dt above
  vcmi in track, so the instant moves with the input's slope. That error is even-order and
  cancels between the sides.
- **Hold.** The held value is the sample less a held-error polynomial E0..E5. The polynomial
  is the hold stage's closed-loop static curve, read 48 ns into hold as the converter reads it.
  The output moves toward that value with one pole and a slew limit. Trim codes away from 32
  move it by LSB/beta.
- **Calibration.** The OTA runs open loop with finite gain. The comparator has an offset and
  Gaussian noise. The FSM's bench uses this part as its plant.

model/extract.tcl sets the parameters at each corner from block runs:

| parameter | block run | tt |
|---|---|---|
| G0..G3 per side | extracted pair with ideal clocks, +/-50 uA forced into B in track at 13 input levels (extract_switch) | 24.8 mS, -0.43 mS/V |
| k, Cch, Cgd | the main switch device alone: gon against gate voltage, gate capacitance on and off (extract_device) | 13.4 mA/V2, 12.8 fF, 5.0 fF |
| CL, beta, Ron_S2, open-loop gain and offset | the OTA with the top-plate switches, DC servo and AC (extract_ota) | 2.05 pF, 0.718, 322 ohm, 71 dB |
| E0..E5, pole, slew, p1e fall rate | the whole circuit at test = 1 with DC input levels, +/-0.15 to +/-0.6 V (extract_hold) | 3.4 ns, 66 V/us, 43 V/ns |

The hold stage's curve is taken in place. Its nonlinear part is a few uV at full scale and it
moves with the bias, the common modes and the CMFB's state. A DC sweep of the OTA alone read
the HD3 6 dB high (doc/failures.md). The bench `model` runs the extraction, the model on
th_sfdr's stimulus (Icarus) and its own whole-circuit run, all at one corner.

| corner | whole circuit SFDR | model SFDR | difference (<= 3 dB) |
|---|---|---|---|
| tt | 102.6 dBc | 103.6 dBc | 1.0 dB |
| ss_cold | 102.6 dBc | 100.3 dBc | 2.3 dB |
| ss_hot | 84.8 dBc | 83.9 dBc | 0.9 dB |
| ff_hot | 95.1 dBc | 95.0 dBc | 0.2 dB |

These figures come from the bench `model` in the CI run of commit bfe230f. Runs of
`signoff sim signoff/gaybo.toml model` at each corner on commit 43b6d8f gave the same. The
worst spur is HD3 at every corner, and it comes from the hold stage.

The switch's own kernels matter little in the product. These figures are printed by the bench
`model` in the release run of bfe230f:

- Track-mode HD3 at 4.84 MHz is -135 to -136 dBc. HD2 is -99 to -107 dBc a side, and the pair
  cancels it.
- With the sampling errors of eqs. (20)-(22), the switch alone onto 2 pF gives -108 to
  -130 dBc.
- Measured alone (switch_sfdr), the pair reads 79-84 dBc. That figure is set by something
  eqs. (20)-(22) leave out, such as the gate's finite fall time (the paper's fifth error
  source) or the drain junction's charge. We did not run a case that tells which one. In the
  product the top plate sets the instant, so S1's opening does not count.

### Load capacitance

| load | value | source |
|---|---|---|
| used | 2 pF MIM a side | kT/C noise: 2kT/Cs is 70 uV at 85 C of the 180 uV budget |
| eq. (23), cancels the first-order sampling error | 0.25-0.47 fF over the corners | extracted Cgd, Cch, beta |
| eqs. (5) and (20)-(22), pair alone meets 72 dBc | from 0.010-0.035 pF up to at least 1 nF (the end of the scan) | model bench, cl_min_pf and cl_max_pf |

With the body tied to the source, the body-effect terms beta3 to beta5 are nearly gone. Charge
injection is then almost linear in the input, so the analysis sets no useful lower bound on
the load.

A slip in the OTA is caught and moves the model's figure as well. The planted fault
circuit_ota_cascode_length draws the NMOS cascodes at L = 3 um. It fails hold_pm at 53.7
degrees (tt) and 53.3 degrees (ss_hot). At tt the whole circuit's SFDR falls to 80.0 dBc and
the model follows to 79.7 dBc. These figures come from `signoff sim` of ota_ac and of model on
a patched copy. CI's fault run catches the fault through hold_pm.

## Logic

The FSM (rtl/gaybo_cal_fsm.sv) has four checks:

- **Bench around the model** (bench `fsm`, Verilator, three random initial states). The FSM
  drives gaybo_th_model's calibration plant. The cases cover offsets across the trim span and
  at every decision boundary, and offsets beyond it up to +/-1 V. They also cover a comparator
  stuck at 0 and at 1, a noisy comparator (1 and 50 mV rms), the test pin, and reset in the
  wait, mid-trial and after ready. Results: failures 0, wraps 0, ready 75 cycles after release.
  The planted fault logic_trial_reset leaves ota_rst out of trials 2 to 6. On a patched copy
  the bench gave 1337 misses, and CI's fault run catches it.
- **Reset test** (bench `fsm_reset`, Icarus). It runs the RTL and a gate-level netlist that
  the bench synthesises with Yosys. Every flop starts unknown, and every output is checked on a
  1 ns strobe through seven reset sequences. Result: 0 unknown outputs.
- **Flow** (flow/run.sh, bench `fsm_flow`). This is the kit's stock OpenROAD flow on sky130hd
  at ss_100C_1v60 and ff_n40C_1v95, with a 5% derate. Routing DRC, Magic DRC, antenna,
  unrouted nets and Netgen LVS (Magic extraction) each give 0. Slack is 0.831 ns at the slow
  corner and 0.226 ns at the fast corner, both hold. The block is 1431 um2 and draws 29 uW at
  the slow corner with the flow's default activity.
- **Whole-circuit reset run** (`make th-reset`, tt, outside CI). Reset is asserted in track after
  ready and again in the third trial. Ready falls 0.25 ns after reset, the search restarts, and
  the held offset ends at 0.0026 mV (code 32). Two mismatch samples gave 0.289 and 0.300 mV,
  the same as th_offset on those samples.

## Curves

![spectrum](plots/th_sfdr_tt.png)

Spectrum of the 64 held samples of the whole circuit at tt with a full-scale 4.84375 MHz input
(th_sfdr through `make`, plotted by doc/plot_spectrum.py).

![SFDR against frequency](plots/model_sfdr_freq.png)

SFDR against input frequency, full scale, from the model at the four corners, with the whole
circuit's points at tt (extracted pair). The curve is flat: the hold stage's static curve sets
HD3 at every frequency, and the switch's kernels stay near -136 dBc. The model's amplitude
sweep and a 4096-sample spectrum are in doc/model_records.md, with the commands that made them
(`make model-records`, `make th-sfdr-points`, `make records-plots`).

![step](plots/th_step_tt.png)

The held output after a full-scale step (-0.6 to +0.6 V differential) at tt, and its error
against the value at the end of a 400 ns hold. The slew ends near 12 ns and the error is below
1 mV from 17 ns on. Plotted by doc/plot_curves.py from th_step through `make curves`.

![calibration](plots/th_ready_code_tt.png)

The trim code through power-up and calibration at tt. Reset is released at 300 ns and the wait
ends near 2.8 us. Each trial then takes 800 ns, and ready rises at 7.7 us. Plotted by
doc/plot_curves.py from th_ready through `make curves`.

![switch pair](plots/gaybo_switch_pair.png)

The drawn switch pair (layout/gaybo_switch_pair.tcl, `make layout`), 70.9 x 50.2 um.

## Block budgets

Each block was sized to the budget below. Figures are from its block bench at tt unless named.

| block | budget | measured | run |
|---|---|---|---|
| switch pair | SFDR >= 78 dBc, Ron <= 50 ohm, gate voltage <= 1.95 V | 79.7 dBc (79.3 at ff_hot), 39 ohm, 1.922 V at ff_hot | switch_sfdr (extracted), CI run; the pair's Ron deck |
| OTA | A0 >= 70 dB, >= 60 dB at +/-0.6 V; GBW >= 60 MHz; PM >= 60 deg; <= 0.5 mA | 72.2 dB, 67.9 dB; 68.6 MHz; 72 deg; 0.41 mA | ota_ac |
| OTA noise in hold | <= 140 uV | 132 uV (85 C, in the whole circuit) | th_noise |
| CMFB | CM within 20 mV of vocm 2 us after power-up | 0.25 mV | ota_cmfb_tran |
| trim DAC | span +/-21-26 mV, DNL <= 0.25 LSB, <= 40 uA | 24.6 mV, 0.010 LSB | trim_span |
| comparator | resolves 5 mV in < 5 ns, no idle current | 0.37 ns, 5 nA idle (leakage) | cmp_decide |
| bias | up within 2 us, <= 100 uA | 0.78 us, 45 uA (reference included) | bias_startup |
| clock generator | S1 0.3-0.5 ns after p1e, bhold >= 1 ns after s1, <= 50 uA | 0.37 ns (0.28 at ff_hot, 0.50 at ss_hot), 1.61 ns, 21.5 uA | clkgen_edges at tt, ff_hot, ss_hot |
| hold-stage switches at ss_cold | S3 <= 300 ohm, S2, S2x, S4 <= 1 kohm | 276, 580, 836 ohm | hold_ron at ss_cold |

The clock generator misses the lower end of its gap budget at ff_hot by 17 ps. The order
still holds there, because S1 itself opens later than s1's edge.

The OTA's closed-loop thermal noise is kT/(beta CL) times the excess 1 + (noise conductance of
sinks, top sources and cascodes) / (that of the input pair), and the pair's gm cancels. So the
current the pair does not need is taken out of the cascode branch (top sources 70 uA, not
110 uA), the NMOS sinks, the noisiest devices, are degenerated with res_high_po, and the
cascodes are kept short. Currents are a 260 uA tail, 70 uA top sources, 200 uA sinks a side and
four 10 uA bias branches, about 0.41 mA at tt. With gm ~1.36 mS per input device, the GBW is
gm/(2 pi 2.5 pF), about 69 MHz at tt.

## Crossings

The four corners of the specification leave out some crossings of its ranges. Each block's
shortest bench was run once at six of them with `signoff sim bench/crossings.toml BENCH
--corner C`, on the extracted pair where a bench holds it
and on the schematic otherwise.

| bench (block) | figure | ss 1.7 V -40 C, RC low | ff 1.7 V 85 C | ff 1.9 V -40 C | sf 1.9 V -40 C | fs 1.9 V -40 C | ff 1.9 V 85 C, RC high |
|---|---|---|---|---|---|---|---|
| switch_sfdr (pair, extracted) | SFDR, dBc (>= 72) | 82.00 | 81.02 | 79.33 | 78.21 | 78.54 | 81.00 |
| th_step (whole circuit) | error 40 ns into hold, mV (<= 1) | 0.0175 | 0.0654 | 0.0061 | 0.0158 | 0.0008 | 0.0232 |
| ota_ac (OTA) | phase margin, deg (>= 60) | 72.1 | 73.8 | 69.6 | 69.4 | 70.9 | 71.3 |
| ota_ac (OTA) | gain at +/-0.6 V, dB (budget 60) | 70.0 | 59.4 | 70.0 | 70.6 | 71.3 | 65.8 |
| ota_ac (OTA) | GBW, MHz (budget 60) | 82.6 | 61.1 | 75.1 | 82.0 | 74.0 | 59.5 |
| ota_cmfb_tran (CMFB) | CM error 2 us after power-up, mV (-20..20) | -3.3 | 7.0 | -7.9 | -5.1 | -13.0 | 6.3 |
| trim_span (trim DAC) | span, mV (>= 20) | 21.06 | 27.71 | 22.04 | 20.87 | 22.50 | 27.60 |
| cmp_decide (comparator) | decision, ns; polarity | 0.51; ok | 0.34; ok | 0.28; ok | 0.32; ok | 0.37; ok | 0.30; ok |
| bias_startup (bias) | start-up, us (budget 2) | 0.58 | 0.64 | 0.79 | 0.76 | 0.76 | 1.04 |
| clkgen_edges (clock generator) | s1 after p1e, ns; bhold after s1, ns | 0.31; 1.66 | 0.31; 1.31 | 0.31; 1.41 | 0.32; 1.40 | 0.36; 1.64 | 0.43; 1.87 |
| th_ready, th_sfdr (gate voltage) | vgs_max, V (<= 1.98) | | | 1.925, 1.923 | 1.934, 1.934 | 1.927, 1.925 | |
| th_sfdr, th_ready (whole circuit) | SFDR, dBc (>= 62); first valid, mV (<= 1) | | | | 97.63; 0.045 | 106.88; 0.060 | |

Every row that these benches judge holds at these crossings. The longer whole-circuit benches
th_sfdr and th_ready ran at sf and fs, 1.9 V, -40 C only, and th_offset at none of them. Two block budgets are missed, and
no row follows them: the OTA's gain at full output swing at ff, 1.7 V, 85 C (59.4 dB against a
60 dB budget) and its GBW at ff, 1.9 V, 85 C with high passives (59.5 MHz against 60 MHz).
th_step's settling error stays below 0.07 mV at both. The trim span is tightest at sf, 1.9 V,
-40 C: over eight mismatch samples it reads 20.61-21.06 mV (`--samples 8`). The gate-voltage
figures at 1.9 V, -40 C are th_ready's and th_sfdr's on the extracted pair, the ff ones from
the CI run, where the point is kept as the rows vgs_max_cal_1v9_cold and vgs_max_1v9_cold at tt
and ff. ss at 1.9 V, -40 C gave 1.932 V in th_ready on the schematic pair before it was drawn.

## Mismatch

Mismatch runs use fixed seeds (`--samples N` runs seeds 1..N). th_offset draws 16 samples at
each corner, switch_sfdr and trim_span 8, th_sfdr 4 at tt.

| row | samples | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|---|
| th_offset (after trim) | 16 a corner | 0.022-0.509 mV | 0.004-0.436 mV | 0.006-0.532 mV | 0.015-0.655 mV | CI run |
| switch_sfdr_mismatch | 8 | 79.57-79.99 dBc | 83.46-84.02 dBc | 82.35-82.86 dBc | 79.21-79.72 dBc | CI run |
| th_sfdr_mismatch | 4 | 100.28-104.19 dBc | | | | CI run |
| trim_span_mismatch | 8 | 24.34-24.87 mV | 20.80-21.27 mV | 26.17-26.69 mV | 27.29-27.88 mV | CI run |

The trim span is the tightest of these. Its smallest value, 20.61 mV, came at sf, 1.9 V,
-40 C over eight samples (see the crossings above).
