# Model records

The rows that CI judges use 64 coherent samples at one input frequency and 16 mismatch samples
a corner. The records in this note take longer than that, so they run on the real-number model
(model/gaybo_th_model.sv), with its parameters extracted fresh at each corner by the bench
`model`. The whole circuit is run only where a record needs transistors to check the model.
The model takes its hold curve from the block run of the hold stage and its sampling paths
from the pair's and the hold network's block runs (doc/datasheet.md, Model). Every model
figure below comes from `make -j3 model-records` on commit 2827fad, run from an empty
build/records, which also wrote the plots in doc/plots through `make records-plots`. The
whole-circuit points come from `make th-sfdr-points` on the same commit. Nothing is missed.
The closest approach to a limit is the model's 83.9 dBc at ss_hot against the whole circuit's
62 dBc. These records predate the repair of the switch pair's turn-off
(commit d3e7c15) and the pedestal deck's tighter tolerance (commit 8510e99), and have not been
run again since. Between the CI runs of commits 0343d51 and b08a8fd, th_sfdr moved from 102.6 to
103.9 dBc at tt and the pair alone from 79.7 to 95.2 dBc.

## Commands

| target | what it runs | time (this machine, `make -j2`) |
|---|---|---|
| `make model-records` | at each corner: the bench `model` through `signoff sim` (extraction, the model's 64-sample record, its own whole-circuit th_sfdr run), trim_span with its 8 mismatch samples, then Icarus on model/gaybo_th_model_tb.sv (SFDR records) and model/gaybo_th_model_cal_tb.sv (calibration); summary in build/records/summary.txt | 24.9 min wall, 72 CPU-minutes (`make -j3`) |
| `make th-sfdr-points` | th_sfdr at tt with the input at bins 3, 11, 21 and 27 of 64, whole circuit with the extracted pair, one bench a bin in build/th_sfdr_points/points.toml (which includes signoff/gaybo.toml) | 4.9 min wall, 9.8 CPU-minutes (`-j 2` inside) |
| `make records-plots` | the three plots below from the outputs of the two targets above | seconds |

- The bench `model` takes about 10 minutes a corner: the block runs, the model, and its own
  runs of th_sfdr, switch_sfdr and the hold curve in place. With `make -j3` three corners run
  at once.
- One Icarus point costs 6 s (64 samples) to 9 s (100 samples). The frequency record takes
  about 200 s a corner, the amplitude record 90 s, 1000 calibrations 150 s, and the 4096-sample
  record 330 s.
- Outputs stay under build/records and build/th_sfdr_points and are never committed.

## SFDR against input frequency

![SFDR against frequency](plots/model_sfdr_freq.png)

The model's records use 100 samples with the input in odd bins that have no factor of 5, so the
frequencies fall exactly on a 0.1 MHz grid from 0.1 to 4.9 MHz (20 points). Further 64-sample
records sit at the transistor points' bins and at th_sfdr's own bin 31. All records are full
scale (1.2 Vpp differential). The SFDR comes from meas/sfdr.tcl, which reads each record's own
DFT.

| corner | model, 0.1-4.9 MHz (dBc) | model at 4.84375 MHz | whole circuit at 4.84375 MHz (bench model) | difference |
|---|---|---|---|---|
| tt | 103.64 | 103.64 | 102.6 | 1.04 dB |
| ss_cold | 99.99-100.00 | 99.99 | 102.6 | 2.61 dB |
| ss_hot | 83.92-83.94 | 83.93 | 84.78 | 0.85 dB |
| ff_hot | 94.93 | 94.93 | 95.14 | 0.21 dB |

The whole circuit at tt with the extracted pair (`make th-sfdr-points`):

| bin of 64 | input (MHz) | whole circuit SFDR (dBc) | HD3 (dBc) | HD2 (dBc) | model at the same bin (dBc) | vgs_max (V) |
|---|---|---|---|---|---|---|
| 3 | 0.46875 | 103.65 | -103.65 | -127.3 | 103.64 | 1.8216 |
| 11 | 1.71875 | 102.6 | -102.6 | -127.32 | 103.64 | 1.8216 |
| 21 | 3.28125 | 102.03 | -102.03 | -126.39 | 103.64 | 1.8216 |
| 27 | 4.21875 | 102.54 | -102.54 | -126.77 | 103.64 | 1.8216 |

- Over the band, the model's SFDR varies by less than 0.02 dB at every corner. Its HD3 comes
  from the hold stage's static curve (the E3 and E5 terms of the held error). The switch's own
  kernels give -136 dBc HD3 at 4.84 MHz (`volterra_hd3_db` of the bench model), so nothing in
  the model depends on frequency at a level that shows.
- The whole circuit at tt agrees with this within 1.6 dB over 0.47-4.84 MHz (102.0-103.7 dBc),
  and its worst spur is HD3 at every point, so the flat curve is also the circuit's.
- Nothing is below 62 dBc. The worst corner is ss_hot, at 83.9 dBc (model) and 84.8 dBc (whole
  circuit).

## SFDR against amplitude

![SFDR against amplitude](plots/model_sfdr_amp.png)

The input is 4.84375 MHz (bin 31 of 64), from -42 to 0 dBFS in 3 dB steps.

| corner | 0 dBFS | -3 dBFS | -6 dBFS | -12 dBFS | -24 dBFS | -42 dBFS | lowest |
|---|---|---|---|---|---|---|---|
| tt | 103.64 | 108.86 | 114.54 | 126.29 | 150.20 | 172.97 | 103.64 at 0 dBFS |
| ss_cold | 99.99 | 98.15 | 101.88 | 112.50 | 136.10 | 156.70 | 98.15 at -3 dBFS |
| ss_hot | 83.93 | 96.82 | 110.28 | 135.28 | 146.55 | 164.50 | 83.93 at 0 dBFS |
| ff_hot | 94.93 | 104.98 | 114.05 | 129.38 | 147.55 | 165.59 | 94.93 at 0 dBFS |

- SFDR rises about 2 dB for each dB of back-off while HD3 sets it. HD2 takes over, at 1 dB/dB,
  below -27 dBFS at tt and ss_cold, -18 dBFS at ff_hot and -12 dBFS at ss_hot.
- At ss_cold the lowest figure is at -3 dBFS, not at full scale. There the E3 and E5 terms of
  the held error have opposite signs and partly cancel at full scale, so backing off 3 dB loses
  2 dB.
- At ss_hot the E5 term sets HD3 near full scale, so SFDR falls 13 dB over the last 3 dB.
- The model carries no noise. At low amplitude these figures are its distortion alone, far below
  the circuit's noise (th_noise: 144-155 uV rms in hold).

## Long spectrum at tt

![long spectrum](plots/model_spectrum_tt.png)

The record holds 4096 samples with the input in bin 1983 (4.8413 MHz, the odd bin nearest
th_sfdr's input), at full scale, at tt. It reads SFDR 103.64 dBc, HD3 -103.64 dBc and HD2
-149.54 dBc, the same as the 64-sample record. The next spurs are HD5 (-132 dBc) and HD4
(-143 dBc). Every spur down to -185 dBc is a harmonic of the input, and the bin at fs/2 is
empty.

## Calibration over offsets and trim steps

The calibration testbench runs rtl/gaybo_cal_fsm.sv with the model as its plant, as the FSM's
own bench does (inputs shorted, step 0.1 ns). Each draw goes from reset through ready, and the
held value is read 1 ns before the end of the second hold after ready. There are 1000 draws a
corner, with seed 1 at every corner, so each corner sees the same normalised draws.

- OTA offset: normal, with sigma = BETA x (worst offset_pre_mv of 16) / 2.03, from th_offset's
  figures in the CI run of commit 24575cb (4.48, 3.89, 4.65, 4.88 mV). 2.03 is the median of the
  largest |x| of 16 unit normal draws. As a cross-check, trim_span's null at code 32 spreads by
  a similar sigma over its 8 samples.
- Trim step: the mean step (null(63) - null(0)) / 63 of trim_span's nominal run at the corner,
  drawn with the relative sigma of its 8 mismatch samples.
- Comparator: 1 mV rms input noise. No bench prints the StrongARM's noise, so this figure is
  taken. It reaches the decision divided by the open-loop gain of about 250.

| corner | step (mV) | step sigma | OTA offset sigma, drawn (mV) | null32 sigma, trim_span (mV) | held offset after trim, worst (mV) | rms (mV) | above 1.5 mV | codes | at 0 or 63 | wraps | ready missed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.7946 | 0.67 % | 1.584 | 1.534 | 0.568 | 0.322 | 0 | 26-38 | 0 | 0 | 0 |
| ss_cold | 0.6795 | 0.68 % | 1.459 | 1.430 | 0.455 | 0.261 | 0 | 25-38 | 0 | 0 | 0 |
| ss_hot | 0.8534 | 0.61 % | 1.688 | 1.581 | 0.589 | 0.337 | 0 | 26-38 | 0 | 0 | 0 |
| ff_hot | 0.8905 | 0.67 % | 1.628 | 1.591 | 0.668 | 0.383 | 0 | 26-37 | 0 | 0 | 0 |

- The trim step differs by corner, from 0.68 mV at ss_cold to 0.89 mV at ff_hot. Each corner
  runs with its own step.
- Every search ends within 0.511 LSB of the null (residual_max_lsb). The 0.011 LSB beyond half
  an LSB is the comparator's noise divided by the gain. The held offset after trim is therefore
  about half a step divided by BETA: 0.55 mV at tt and 0.66 mV at ff_hot. This matches
  th_offset's worst of 16 on the transistors (0.509 and 0.655 mV).
- No draw is above 1.5 mV, no code reaches either end, and no search changes more than two bits
  in one step.

## What was not run, and what the model leaves out

- The transistor points are at tt only. At the other corners the whole circuit ran only at
  4.84375 MHz (the bench model's own run).
- The model's trim DAC is exactly binary, so DNL is not drawn. trim_span's mismatch samples
  show 0.09-0.28 LSB of DNL at tt. With 0.28 LSB added to the half step at ff_hot, the held
  offset would reach about 1.0 mV, still below 1.5 mV, but no record shows it.
- The comparator's offset is not drawn (the model's CMP_OS is a parameter). At the 5 mV of its
  budget it moves the decision by 0.02 mV.
- The model's trim step is a parameter too. The calibration testbench therefore runs a drawn
  step LSB (1 + d) as the nominal step, with the offset and the comparator noise divided by
  1 + d, and scales the held value back. The code is the same, and the scaling is exact in the
  model's equations.
- The calibration's open-loop GBW is the model's default (65 MHz), not an extracted figure. It
  sets only the gain ahead of the comparator.
