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

CASE_KEY_PARAMETERS

## Curves

![spectrum](plots/th_sfdr_tt.png)

Spectrum of the 64 held samples of the whole circuit at tt with a full-scale 4.84375 MHz input
(th_sfdr through `make`, plotted by doc/plot_spectrum.py).

## Block budgets

Each block was sized to the budget below. Figures are from its block bench at tt unless named.

CASE_BLOCK_TABLE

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
--corner C` (schematic).

| bench (block) | figure | ss 1.7 V -40 C, RC low | ff 1.7 V 85 C | ff 1.9 V -40 C | sf 1.9 V -40 C | fs 1.9 V -40 C | ff 1.9 V 85 C, RC high |
|---|---|---|---|---|---|---|---|
| switch_sfdr (pair, extracted) | SFDR, dBc (>= 72) | 82.00 | 81.02 | 79.33 | 78.21 | 78.54 | 81.00 |
| th_step (whole circuit) | error 40 ns into hold, mV (<= 1) | 0.0175 | 0.0654 | 0.0061 | 0.0158 | 0.0008 | 0.0232 |
| ota_ac (OTA) | phase margin, deg (>= 60) | 72.1 | 73.8 | 69.6 | 69.4 | 70.9 | 71.3 |
| ota_ac (OTA) | gain at +/-0.6 V, dB (budget 60) | 70.0 | 59.4 | 70.0 | 70.6 | 71.3 | 65.8 |
| ota_ac (OTA) | GBW, MHz (budget 60) | 82.6 | 61.1 | 75.1 | 82.0 | 74.0 | 59.5 |
| ota_cmfb_tran (CMFB) | CM error 2 us after power-up, mV (-20..20) | -3.3 | 7.0 | -7.9 | -5.1 | -13.0 | 6.3 |
| trim_span (trim DAC) | span, mV (>= 20) | 21.06 | 27.71 | 22.04 | 20.87 | 22.50 | 27.60 |
| cmp_decide (comparator) | decision, ns; polarity | 0.37; ok | 0.34; ok | 0.28; ok | 0.32; ok | 0.37; ok | 0.33; ok |
| bias_startup (bias) | start-up, us (budget 2) | 0.58 | 0.64 | 0.79 | 0.76 | 0.76 | 1.04 |
| clkgen_edges (clock generator) | s1 after p1e, ns; bhold after s1, ns | 0.31; 1.66 | 0.31; 1.31 | 0.31; 1.41 | 0.32; 1.40 | 0.36; 1.64 | 0.43; 1.87 |
| th_ready, th_sfdr (gate voltage) | vgs_max, V (<= 1.98) | | | 1.930, 1.926 | 1.939, 1.939 | 1.932, 1.929 | |

Every row of the specification holds at these crossings. Two block budgets are missed, and
no row follows them: the OTA's gain at full output swing at ff, 1.7 V, 85 C (59.4 dB against a
60 dB budget) and its GBW at ff, 1.9 V, 85 C with high passives (59.5 MHz against 60 MHz).
th_step's settling error stays below 0.07 mV at both. The trim span is tightest at sf, 1.9 V,
-40 C: over eight mismatch samples it reads 20.61-21.06 mV (`--samples 8`). The gate-voltage
figures at 1.9 V, -40 C are th_ready's and th_sfdr's, each at tt-1.9 V, -40 C as rows
vgs_max_cal_1v9_cold and vgs_max_1v9_cold and at sf and fs through a configuration of the same
kind; ss at 1.9 V, -40 C gave 1.932 V in th_ready.

## Mismatch

CASE_MISMATCH
