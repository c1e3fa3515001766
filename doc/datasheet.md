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
0.6 to 0.9 ns later and its body goes to vss at least 0.8 ns after that, so the p-well junction
is never forward-biased. In ph2, S3 connects the bottom plates to the outputs, and the OTA puts the
sampled differential voltage there, with its offset trimmed out. The converter reads the held
value late in ph2.

S1 is bootstrapped: a 1 pF MIM capacitor, charged to vdd in hold, sits between the switch's
source and gate in track, so its gate-source voltage stays constant over the input range. Its
body is tied to its source through a small switch in the same isolated p-well, so the
threshold does not follow the input. What that tie buys is measured in "What the body tie
buys". The pair alone reads 95.2 to 109.5 dBc onto 2 pF (extracted). In the product S2 opens
first, so S1's turn-off charge does not reach the held output as a differential error, and the
hold stage sets the SFDR.

### How S1 opens and closes

At turn-off every device of the bootstrap stays within the boost capacitor's own voltage, and
mcn never pulls the capacitor's bottom plate while m9 ties it to the input:

1. s1 falls and m9s opens. s1b rises, kicks kp up by about 1 V through a 2.5 x 2.5 um MIM, so
   m8 lets go of the gate, and starts the cascoded gate pull-down (m7, m10).
2. As gp falls, mkq pulls kp to the top plate. m8 is then off, and mgf joins the gate to the
   bottom plate.
3. m9 opens as the gate meets the plate, 0.30 to 0.47 ns after s1's fall. S1 has opened by then.
4. The pull-down carries the gate and the floating capacitor down to vss together. The
   capacitor keeps its charge, so the top plate ends at about vdd.
5. bhold rises at least 0.77 ns after m9 has opened, so mcn only holds a plate that is already
   at vss, and mh takes the well to vss.

At turn-on bhold falls first. As s1 rises, mk pulls kp to the plate and s1b's fall kicks it down,
so m8 charges the gate from the capacitor while m9s lifts the plate toward the input, and m9
then ties the plate to the input. The gate takes its charge while the plate is only lightly
held, so the plate dips to between -0.05 and -0.20 V for about 50 ps. A stronger m9s removes the
dip but lifts the top plate ahead of the gate, which put up to 2.19 V across m8 (doc/failures.md,
switch pair, entry 18).

The bench switch_order runs the pair on gaybo_clkgen's phases with a full-scale input and reads
10 turn-offs. m9 counts as open once its gate is within 0.3 V of both the plate and the input,
and mcn as on once bhold reaches 0.3 V. The corners are from the CI run of commit b08a8fd (the
same in that of e3dc412), the crossings from `signoff sim bench/crossings.toml switch_order` on
commit 7b1d777, which read 18 turn-offs, all on the extracted pair:

| corner | m9 open after s1 falls, latest | mcn on after m9 open, least (row mcn_after_m9, >= 0.5 ns) | bottom plate, lowest | top plate to gate (m8), largest |
|---|---|---|---|---|
| tt | 0.37 ns | 1.15 ns | -0.10 V | 1.84 V |
| ss_cold | 0.47 ns | 1.76 ns | -0.06 V | 1.92 V |
| ss_hot | 0.46 ns | 1.74 ns | -0.11 V | 1.76 V |
| ff_hot | 0.34 ns | 0.77 ns | -0.20 V | 1.92 V |
| ss 1.7 V -40 C, RC low | 0.44 ns | 1.09 ns | -0.05 V | 1.91 V |
| ff 1.7 V 85 C | 0.37 ns | 0.87 ns | -0.15 V | 1.72 V |
| ff 1.9 V -40 C | 0.30 ns | 1.03 ns | -0.13 V | 1.93 V |
| sf 1.9 V -40 C | 0.35 ns | 0.94 ns | -0.10 V | 1.96 V |
| fs 1.9 V -40 C | 0.31 ns | 1.24 ns | -0.13 V | 1.94 V |
| ff 1.9 V 85 C, RC high | 0.35 ns | 1.43 ns | -0.11 V | 1.92 V |

The pins kick as S1 switches (switch_sfdr prints each, for information). Within 4 ns after s1
falls the pin moves by -55 to -78 mV. That is the main switch's own channel and overlap charge
as its gate falls, which every sampler puts on its source: a copy whose bottom plate was cut
off from the pin at s1's edge kept -84 mV at tt, and only a slower gate edge lowers it, at a
cost of 8 to 22 dB on the pair alone. When S1 closes, B still holds the last sample and shares
its charge with the pin, which moves by -283 to -311 mV within 4 ns and has settled long before
the sampling instant. Any sampler without a reset phase does the same.

## Calibration

After reset release the FSM waits for the bias and the CMFB to settle, then runs a
successive-approximation search of the trim code with the OTA open loop and its inputs
shorted through S2 and S2x. Each bit gets eight clock cycles: one with S4 closed, so every
trial integrates from zero, six of open-loop integration, and one in which the comparator
fires. The search sets or clears one bit per trial and never counts, so the code cannot wrap.
Ready rises after calibration, once the bootstrap and the sampling capacitors carry a real
sample. S1 keeps its clock through calibration (it tracks in ph2 of each trial's first cycle),
so the boost capacitors are charged when the first flagged track comes: the first 8 valid
samples of a full-scale sine lie within 0.09 mV of a sine fitted to the next 32 at every corner
(row first_valid, th_ready).

## Key parameters

Min, typical (tt) and max over the four corners of the specification, from the CI run of
commit e3dc412 named in the README. "Extracted leaves" means the switch pair and the hold
network as Magic's C-only extractions, the OTA and the trim DAC as their drawn units simulated
folded, every other block a schematic; "units, folded" a block bench of the OTA or the DAC so.

| parameter | min | typ | max | limit | view, bench |
|---|---|---|---|---|---|
| SFDR, whole circuit, 4.84 MHz full scale | 85.60 dBc (ss_hot) | 103.79 dBc | 103.79 dBc | >= 62 dBc | extracted leaves, th_sfdr |
| SFDR, whole circuit, 4 mismatch samples at tt | 100.85 dBc | | 104.80 dBc | >= 62 dBc | extracted leaves, th_sfdr |
| SFDR, switch pair alone, 2 pF a side | 95.21 dBc (tt) | 95.21 dBc | 109.46 dBc | >= 72 dBc (86 dBc, project) | extracted, switch_sfdr |
| SFDR, switch pair alone, 8 mismatch samples a corner | 94.27 dBc (tt) | | 112.0 dBc | >= 72 dBc (86 dBc, project) | extracted, switch_sfdr |
| hold network alone, nonlinear part of the held error | | -167.6 dB of full scale | -159.1 dB (ff_hot) | <= -90 dB (project) | extracted, hold_pedestal |
| settling error 40 ns into hold, full-scale step | 0.001 mV | 0.001 mV | 0.044 mV (ss_hot) | <= 1 mV | extracted leaves, th_step |
| held offset after trim, 16 mismatch samples a corner | 0.003 mV | | 0.757 mV (ff_hot) | <= 1.5 mV | extracted leaves, th_offset |
| held offset before trim, same samples | 0.002 mV | | 3.48 mV | printed | extracted leaves, th_offset |
| first 8 valid samples after calibration | 0.033 mV | 0.054 mV | 0.096 mV (ss_hot) | <= 1 mV (project) | extracted leaves, th_ready |
| trim span, input-referred, smaller side | 22.49 mV (ss_cold) | 27.52 mV | 31.51 mV | >= 20 mV | units, folded, trim_span |
| trim span, 8 mismatch samples a corner | 22.15 mV (ss_cold) | | 32.12 mV | >= 20 mV (21.0 mV, project) | units, folded, trim_span |
| ready after reset release | 7.40 us | 7.40 us | 7.40 us | <= 10 us | extracted leaves, th_ready |
| output noise in hold at 85 C (estimate from .noise) | 140.2 uV | 144.3 uV | 150.8 uV (ff_hot) | <= 180 uV | extracted leaves, th_noise |
| supply current at 10 MS/s | | 0.530 mA | | <= 1.1 mA | extracted leaves, th_supply |
| largest gate voltage, sampling path | 1.759 V | 1.843 V | 1.932 V (ff_hot) | <= 1.98 V | extracted leaves, th_sfdr and th_ready |
| largest gate voltage at 1.9 V, -40 C | 1.932 V (ff) | 1.957 V | 2.019 V (ss, pending) | <= 1.98 V | extracted leaves, th_sfdr and th_ready |
| largest drain-source voltage, sampling path | 1.873 V | 1.873 V | 1.943 V (ss_cold) | <= 1.98 V (project) | extracted leaves, th_sfdr and th_ready |
| largest drain-source voltage at 1.9 V, -40 C | 1.932 V (ff) | 1.957 V | 2.019 V (ss, pending) | <= 1.98 V (project) | extracted leaves, th_sfdr and th_ready |
| mcn on after m9 opens, least of 10 turn-offs | 0.77 ns (ff_hot) | 1.15 ns | 1.76 ns | >= 0.5 ns (project) | extracted pair, switch_order |
| hold-loop phase margin, DAC on the folding nodes | 71.0 deg (ss_cold) | 73.7 deg | 74.9 deg | >= 60 deg | units, folded, ota_ac |
| model SFDR against the whole circuit's, same stimulus | 0.13 dB | 0.88 dB | 1.87 dB (ss_cold) | <= 3 dB | model against extracted leaves, model |
| model's switch alone against the pair alone, 2 pF a side | 0.30 dB | 0.36 dB | 2.54 dB (ss_cold) | <= 3 dB (project) | model against extracted pair, model |
| hold curve's HD3, block run against in place | 0.03 dB | 0.10 dB | 0.16 dB (ss_cold) | <= 1.5 dB (project) | extracted leaves, model |
| model SFDR at tt | | 104.77 dBc | | >= 70 dBc (stretch) | model, model |
| FSM slack, 5% derate | 0.226 ns (fast) | | 0.831 ns (slow) | >= 0 ns | routed, fsm_flow |
| switch pair area | | 3616 um2 | | | drawn, 70.9 x 50.2 um |
| hold network area | | 11346 um2 | | | drawn, 120.0 x 93.6 um |

## Model

model/gaybo_th_model.sv is a real-number SystemVerilog model of the whole track-and-hold. Every
parameter comes from a block run at the corner, and none from a run of gaybo_th itself. It has
four parts:

- **Track.** Each side of the switch follows the Volterra paper on the bootstrap switch. The
  kernels V1, V2, V3 are integrated in the time domain, as eq. (13), from the measured
  on-conductance g(v) = G0 + G1 v + G2 v^2 + G3 v^3. The bench's 200 ohm source is folded into
  an effective conductance, and the square-law term is kept. The closed forms (14)-(16) and
  (20)-(22), with eq. (5), give the analysis figures below.
- **Sampling, two paths.** The switch alone samples when S1 opens, and leaves its pedestal on
  B: each side's held step against its input level, a cubic, scaled with B's capacitance
  because it is charge. In the product S2 and S2x open first and the top plates keep their
  charge from then on, so S1's pedestal never reaches the output differentially (its
  common-mode step is carried in the hold curve, below). The whole-circuit path samples when
  p1e opens S2 and adds T's pedestal, each side's held error against its input level. The top
  plate sits Ron_S2 Cs dV/dt above vcmi in track, so that instant moves with the input's slope.
  That error is even-order and cancels between the sides.
- **Hold.** The held value is the sample less the hold stage's static curve E0..E5, read 48 ns
  into hold as the converter reads it. The output moves toward that value with one pole and a
  slew limit. Trim codes away from 32 move it by LSB/beta.
- **Calibration.** The OTA runs open loop with finite gain. The comparator has an offset and
  Gaussian noise. The FSM's bench uses this part as its plant.

model/extract.tcl runs these block decks at each corner:

| parameters | block run | tt |
|---|---|---|
| G0..G3 per side | extract_switch: the pair with ideal clocks, +/-50 uA forced into B in track at 13 input levels | 24.5 mS, -0.49 mS/V |
| k, Cch, Cgd | extract_device: the main switch device alone, gon against gate voltage, gate capacitance on and off | 13.9 mA/V2, 12.8 fF, 5.0 fF |
| S1 pedestal PS0..PS3 per side, B's capacitance | extract_pedestal: the pair alone through 200 ohm onto a 2 pF MIM a side, 13 DC levels from 0.6 to 1.2 V, B read 48 ns after S1 opens | -19.8 mV at 0.9 V, cubic -0.78 and -0.83 mV/V3 |
| T pedestal PT0..PT3 per side | extract_top_pedestal: Cs, S2, S2x and S3 with the pair driving B on the clock generator's phases, an ideal amplifier closing each side in hold, the same levels | +2.9 mV, cubic 0.026 and 0.011 mV/V3 |
| CL, beta, Ron_S2, open-loop gain and offset | extract_ota: the OTA with the top-plate switches, a DC servo and AC | 2.05 pF, 0.718, 322 ohm, 71 dB |
| E0..E5, pole, slew, p1e fall rate | extract_hold_block: the hold stage's blocks (OTA, CMFB, DAC at code 32, pair and wells, clock generator, bias mirrors, Cs, S2, S2x, S3, S4), the FSM's pins tied as after ready, no comparator, vcmi and vocm from sources, 8 DC levels from -0.6 to 0.6 V | 3.35 ns, 66 V/us, 43 V/ns |

The block run's outputs carry T's pedestal, because the pair drives B there too. The
extraction adds the differential pedestal back at each level, so the hold curve is the hold
stage's own and T's pedestal is counted once, at the sampling instant.

The hold curve is the hard part. Its nonlinear part is a few uV at full scale, read where a
slow part of the settling still counts. The in-place run was cut down one block at a time at
tt and ss_hot (doc/failures.md, Model, entry 4), and every block of the hold stage had to
stay. Ideal bias currents moved E3 by 2.5 dB at ss_hot, a fixture in place of the pair by 11 to
16 dB, fixed DAC currents E5 by 2.4 dB, and a static loop in place of the SC CMFB E5 by 23 to
33 dB. The cause is a common-mode step. S1's opening pulls about 60 fC out of each B after S2
has opened, which drops the floating top plates from 0.50 to 0.28 V. S3 passes that step to
the outputs in hold, and the SC CMFB is still taking it back at the read, with a loop gain that
differs a little from level to level. So the block run is the core less the FSM, the
comparator and the common-mode divider. Nothing smaller reproduced E3 and E5 within 1 dB at
both corners. The steps, each a copy of the in-place deck with one change (E3 in V/V3, E5 in
V/V5, HD3 of the fit at full scale):

| step | tt: E3 / E5 / HD3 | ss_hot: E3 / E5 / HD3 | kept |
|---|---|---|---|
| in place (whole circuit, test = 1) | 8.50e-5 / -3.10e-5 / -103.88 dBc | -3.31e-5 / 1.48e-3 / -84.87 dBc | reference |
| ideal 10 uA bias currents | 9.36e-5 / 3.34e-5 / -100.19 dBc | -4.42e-5 / 1.80e-3 / -83.25 dBc | no |
| vcmi and vocm from sources | 8.54e-5 / -3.14e-5 / -103.85 dBc | -3.18e-5 / 1.48e-3 / -84.89 dBc | yes |
| a 200 ohm fixture in place of the pair | 1.28e-5 / 1.58e-5 / -114.91 dBc | -1.14e-4 / 1.50e-3 / -85.91 dBc | no |
| fixed currents in place of the DAC | 9.17e-5 / -4.12e-5 / -103.64 dBc | -2.97e-5 / 1.43e-3 / -85.18 dBc | no |
| the comparator removed | 8.63e-5 / -3.41e-5 / -103.90 dBc | -3.04e-5 / 1.47e-3 / -84.92 dBc | yes |
| the FSM removed, its pins tied (the block run) | 8.63e-5 / -3.42e-5 / -103.90 dBc | -3.06e-5 / 1.47e-3 / -84.92 dBc | yes |
| a static common-mode loop in place of the SC CMFB, gain 0.21 from its block run | 8.05e-5 / -4.24e-4 / -100.07 dBc | not run | no |

The runs were copies of model/extract_hold.spice at tt and ss_hot, through `signoff sim` on
commit c0609c9's netlists. With the clock generator's edges replayed from its own block run, E5
moved by 2.3 dB at tt (p1e fell at 53 V/ns against 43 in place), so gaybo_clkgen stays. The
bench `model` also runs the curve in place in the whole circuit (model/extract_hold.spice) and
holds the HD3 of the two fits within 1.5 dB (row model_hold_check).

The bench `model` runs the extraction, the model through both paths on th_sfdr's stimulus
(Icarus), and its own runs of th_sfdr, switch_sfdr and the curve in place, all at one corner.
Its copy of th_sfdr runs at reltol 1e-5, because the comparison is made at up to 104 dBc and
th_sfdr's reltol 1e-4 reads 0.5 dB high at ss_cold. Its figures at the four corners, from the
bench `model` in the CI run of commit e3dc412:

| corner | whole circuit | model | difference (<= 3 dB) | pair alone | model's switch alone | difference (<= 3 dB) | hold curve HD3, block run / in place |
|---|---|---|---|---|---|---|---|
| tt | 103.89 dBc | 104.77 dBc | 0.88 dB | 95.21 dBc | 94.85 dBc | 0.36 dB | -104.77 / -104.87 dBc |
| ss_cold | 100.11 dBc | 98.24 dBc | 1.87 dB | 109.46 dBc | 106.92 dBc | 2.54 dB | -98.24 / -98.40 dBc |
| ss_hot | 85.65 dBc | 85.78 dBc | 0.13 dB | 99.12 dBc | 98.82 dBc | 0.30 dB | -85.78 / -85.75 dBc |
| ff_hot | 97.43 dBc | 97.23 dBc | 0.20 dB | 96.03 dBc | 96.95 dBc | 0.92 dB | -97.25 / -97.32 dBc |

The whole-circuit figures are on the extracted leaves (pair and hold network extracted, OTA and
DAC as units, folded), the pair-alone ones on the extracted pair. The worst spur is HD3 at
every corner on both paths. In the whole circuit it comes from the hold stage. At ss_cold both
paths are closest to their limits. There the hold curve's HD3 is the small difference of its
E3 and E5 terms, and the whole circuit with a sine reads 1.9 dB better than its own DC curve.
The pair alone reads 109.5 dBc there, where the pedestal's cubic is under a microvolt: the
pedestal deck runs at reltol 1e-6 for that reason (doc/failures.md, Model, entry 6). The
whole-circuit path does not read S1's pedestal, and the row model_s1_pedestal guards that:
zeroing the pedestal moves the model's whole-circuit SFDR by 0.00 dB at every corner (at most
0.1 dB).

The switch's Volterra kernels matter little in either path. These are printed by the bench
`model` at tt:

- Track-mode HD3 at 4.84 MHz is -134 dBc, and HD2 is -102 dBc a side, which the pair cancels.
- With the sampling errors of eqs. (20)-(22), the switch alone onto 2 pF gives -108 dBc.
- The extracted S1 pedestal alone gives -94.9 dBc onto 2 pF at tt.

### What sets the pair's SFDR alone

The pair as first signed off was limited by a break-before-make fault in its bootstrap. As s1
fell, s1b turned mcn on and pulled the boost capacitor's bottom plate to vss while m9, gated by
the still boosted gp, tied that plate to the input. The current drawn through the 200 ohm
source dipped the pin by 118 to 176 mV at tt while S1 still conducted, and set the pair at 79.3
to 84.0 dBc. These runs on commit c0609c9's netlists, copies of model/extract_pedestal.spice on
the extracted pair unless named, told that mechanism apart:

| run | HD3 of the pedestal, dBc |
|---|---|
| as built | -79.5 |
| source resistance 1 ohm instead of 200 ohm | -105.1 |
| both wells held at their inputs (10 mS) until bhold rises | -79.1 |
| B read before bhold rises | -79.6 |
| schematic pair, mcn at 0.42 um instead of 4 um | -91.4 |
| the main device alone with an ideal bootstrapped gate (vin + 1.666 V) falling linearly to vss in 0.1, 0.3, 1 or 3 ns, body to source | -138 to -112 |

With the turn-off described under "How S1 opens and closes", the pair alone reads 95.2 to 109.5
dBc. The error is still static: the pedestal taken at DC levels, which the model uses, gives
HD3 within 1 dB of switch_sfdr at tt, ss_hot and ff_hot. It no longer scales as 1/C
(see Load capacitance), because nothing draws a fixed charge through the pin any more. What is
left is the main switch's own opening with a real gate edge, and the wells' step to vss in hold
(see What the body tie buys). The kernels of the Volterra paper, with the sampling errors of
eqs. (20)-(22), put the ideal switch at about -108 dBc onto 2 pF at tt.

### Load capacitance

The pair's SFDR alone against its load comes from transistor runs (`make switch-load`, on the
pair of commit d3e7c15): switch_sfdr on the extracted pair with a MIM a side drawn as the
product's, its side scaled by the square root of the load (two of the product's plates for
4 pF). The model's switch alone is printed beside each, with the extracted pedestal scaled by
B's capacitance.

| load a side | tt: pair / model | ss_hot: pair / model | ff_hot: pair / model |
|---|---|---|---|
| 0.2 pF | 99.78 / 75.41 dBc | 88.47 / 79.23 dBc | 88.25 / 77.21 dBc |
| 0.5 pF | 96.35 / 83.15 dBc | 92.47 / 86.99 dBc | 94.01 / 84.93 dBc |
| 1 pF | 93.05 / 89.09 dBc | 95.22 / 92.95 dBc | 93.58 / 90.86 dBc |
| 2 pF | 95.21 / 95.08 dBc | 99.12 / 98.94 dBc | 96.03 / 96.84 dBc |
| 4 pF | 99.76 / 101.08 dBc | 103.83 / 104.92 dBc | 100.20 / 102.79 dBc |

- Every load from 0.2 to 4 pF meets 72 dBc at these corners (88.25 dBc at ff_hot, 0.2 pF), and
  every one from 1 pF up meets the pair's 86 dBc budget.
- The error no longer scales as 1/C. Below 1 pF the pair does better than the model, by 9 to
  24 dB at 0.2 pF, because the charge that reaches B is no longer fixed by the bootstrap. The
  model's 1/C scaling of the 2 pF pedestal holds within 2.6 dB from 2 pF up, and reads 2 to
  4 dB low at 1 pF. Below 1 pF it is not to be used.
- 2 pF a side is used, because kT/C sets it: 2kT/Cs is 70 uV at 85 C of the 180 uV budget.
- Eq. (23) of the Volterra paper gives 0.30-0.52 fF over the corners (extracted Cgd, Cch and
  beta). That is the load at which the first-order sampling errors of eq. (20) cancel, a
  condition on the gain, not a bound on distortion.

### What the body tie buys

The body tie was measured, not assumed (`make body-tie`, on the pair of commit d3e7c15).
The same decks ran with only the main switches' body moved to vss, a conventional bootstrapped
switch, beside the product. Both versions are the schematic pair, because the variant has no
layout. The input was at 4.84375 MHz and at 24.84375 MHz, undersampled onto the same bin 31.

| figure | input | tt: bulk-tied / body at vss | ss_hot: bulk-tied / body at vss |
|---|---|---|---|
| pair alone, switch_sfdr | 4.84 MHz | 96.68 / 97.80 dBc | 99.38 / 102.25 dBc |
| pair alone, switch_sfdr | 24.84 MHz | 95.82 / 92.53 dBc | 98.27 / 90.37 dBc |
| model's switch alone | 4.84 MHz | 95.69 / 99.51 dBc | 99.20 / 104.67 dBc |
| model's switch alone | 24.84 MHz | 95.72 / 97.52 dBc | 99.27 / 96.11 dBc |
| whole circuit, th_sfdr | 4.84 MHz | 105.01 / 105.48 dBc | 85.21 / 85.37 dBc |
| whole circuit, th_sfdr | 24.84 MHz | 85.65 / 84.26 dBc | 80.88 / 79.66 dBc |

The model's rows come from its switch path with each version's own block runs, on the
extraction decks of commit 8510e99. The model reads the body at vss 3.8 to 5.5 dB better at
4.84 MHz and does not carry the tie's gain at 24.84 MHz at tt, so what the tie buys here is
the transistors' figure.

With the bootstrap's turn-off repaired, the tie pays where the input moves fast. At 24.84 MHz
it buys 3.3 dB on the pair alone at tt and 7.9 dB at ss_hot, and 1.2 to 1.4 dB on the whole
circuit. At the specified 4.84 MHz it costs the pair alone 1.1 dB at tt and 2.9 dB at ss_hot,
and the whole circuit reads the same within 0.5 dB, because the hold stage sets it there.

The wells' step to vss in hold is what the tie costs at 4.84 MHz. After S1 opens, each well
sits where the falling gate left it, 0.37 to 0.83 V over the input range at tt, until bhold
ties it to vss. That step reaches B through the main switch's drain area and its gate-edge
sidewall in about equal parts. On the schematic pair at tt, with copies of switch_sfdr and of
model/extract_pedestal.spice (13 DC levels):

| run | B's step at 0.6 / 0.9 / 1.2 V | HD3 of the step alone | whole pedestal at the read, as SFDR |
|---|---|---|---|
| as built | -1.24 / -1.90 / -2.44 mV | -112.1 dBc | 95.75 dBc |
| the wells' pull-down 5 ns later | unchanged | -112.1 dBc | 95.71 dBc |
| drain area and perimeter at zero (ad = pd = 0) | -0.63 / -0.95 / -1.21 mV | -115.0 dBc | 96.12 dBc |
| gate-edge sidewall at zero (cjswgd = 0 on the main switch) | -0.55 / -0.87 / -1.15 mV | -122.2 dBc | 96.78 dBc |
| both | 0.00 mV | -154.5 dBc | 97.43 dBc |

The sine read before bhold rises gives 98.33 dBc against 96.68 at the read, so the step costs
1.65 dB. We tried a hold tie whose step does not depend on the input: each well pushed down by
a fixed ~0.5 V through a 3 x 3 um MIM from an inverted bhold, instead of being pulled to vss.
On the schematic pair it read 99.36 / 121.64 / 104.14 / 100.52 dBc (tt / ss_cold / ss_hot /
ff_hot) against 96.68 / 110.17 / 99.38 / 98.14 for the product and 97.80 / 108.04 / 102.25 /
99.72 for the body at vss, with every well junction reverse-biased in hold by at least 0.33 V
and th_sfdr unmoved. It is not in the product yet: the drawn pair, th_ready and the rows at
1.9 V, -40 C have not been run with it (doc/failures.md, switch pair, entry 20).
### Faults

A slip in the OTA is caught and moves the model's figure as well. The planted fault
circuit_ota_cascode_length draws the twenty NMOS cascode units at L = 3 um. In CI's fault run
of commit e3dc412 (units folded, DAC on the folding nodes) it fails hold_pm at 51.7 to 56.6
degrees over the four corners. On a patched
copy of commit fb21d56 at tt (its netlists and its model's whole-circuit path are those of
0343d51), the whole circuit's SFDR falls to 80.04 dBc and the model, with its curve from the
block run, follows to 79.70 dBc (`signoff sim signoff/gaybo.toml model --corner tt`); that
copy was not run again on the OTA as units. CI's fault run catches the fault through hold_pm.
A slip in drawing the hold network is caught by LVS (layout_hold_dummy_floating, in the hold
network's configuration).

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
circuit's points at tt (extracted pair), made on commit 2827fad, before the switch pair's
turn-off was repaired, and not run again since. The curve is flat: the hold stage's static curve sets
HD3 at every frequency, and the switch's kernels stay near -136 dBc. The model's amplitude
sweep and a 4096-sample spectrum are in doc/model_records.md, with the commands that made them
(`make model-records`, `make th-sfdr-points`, `make records-plots`).

![step](plots/th_step_tt.png)

The held output after a full-scale step (-0.6 to +0.6 V differential) at tt, and its error
against the value at the end of a 400 ns hold. The slew ends near 12 ns and the error is below
1 mV from 17 ns on. Plotted by doc/plot_curves.py from th_step through `make curves`, on
commit 0343d51, before the switch pair's turn-off was repaired; not run again since.

![calibration](plots/th_ready_code_tt.png)

The trim code through power-up and calibration at tt. Reset is released at 300 ns and the wait
ends near 2.8 us. Each trial then takes 800 ns, and ready rises at 7.7 us. Plotted by
doc/plot_curves.py from th_ready through `make curves`, on commit 0343d51; not run again since.

![switch pair](plots/gaybo_switch_pair.png)

The drawn switch pair (layout/gaybo_switch_pair.tcl, `make layout`), 70.9 x 50.2 um, with the
kick capacitors over the upper channel and the gate pull-downs beside the wells.

## The drawn hold network

![hold network](plots/gaybo_hold_network.png)

The hold network (spice/gaybo_hold_network.spice, drawn by layout/gaybo_hold_network.tcl,
`make layout`) holds Cs+ and Cs-, S2+, S2-, S2x, S3+, S3- and S4: 120.0 x 93.6 um
(11346 um2). Each Cs is 16 MIM units of 7.75 x 7.75 um (2.00 pF a side at tt with the units'
edges) in one 4 x 8 array, columns in the order + - - + - + + -, so that both sides share the
centroid and the first and second moments along the rows, inside a ring of 28 dummies whose
plates are shorted to vss. The top-plate tracks of Cs+ leave upward and those of Cs- downward,
so no two T tracks cross, and both trunks run up the central channel with the same length;
T crosses no B route and no clock line. S2+ and S2- lie mirrored about the axis with S2x on it
at the top, S3+ and S3- mirrored with S4 on the axis at the bottom. S3 is drawn as 7.5 um
fingers (n four, p eight) with B on the inner strips, S4 as 5 um fingers.

Its configuration, signoff/gaybo_hold_network.toml, signs it off alone (`signoff run`, run of
commit b61e029 by hand): DRC 0, LVS match (25 devices after parallel units are merged; the
dummies drop out as shorted), and one row of the project's own, hold_pedestal_nl: the hold
network between an ideal 40 ohm switch and ideal amplifiers, held error at 13 DC levels across
the input range, largest distance from its straight line. Extracted, it reads -167.6, -167.7,
-168.3 and -159.1 dB of full scale at tt, ss_cold, ss_hot and ff_hot (limit -90), with an
offset under 1 uV and a gain error of -0.005 % (the ideal amplifiers' finite gain and the top
plates' capacitance). The network is linear by construction: T's charge is fixed when S2 opens
and B returns to its sampled level in hold, so no junction on either node changes its charge
with the input. A slip in its drawing is caught by LVS: the planted fault
layout_hold_dummy_floating leaves out the m4 sheet that shorts the dummies, so eight dummies'
bottom plates float.

What the extraction adds, per side (Magic, C only, tt): B to vss 72-76 fF (the units' bottom
plates over the substrate), B+ to B- 53.7 fF (the B lines under the other side's plates), T+ to
T- 25.4 fF, T to vss 14.7 fF, T+ to B- and T- to B+ 5.8 fF each. Cs extracts at 2.097 pF a
side against 1.997 pF for the units alone: Magic counts the m4 strap over each unit's m3 bottom
plate a second time, although the MIM's own top plate lies between them, so the extracted Cs
is about 5 % high on both sides alike. The whole-circuit rate barely moves: th_step at tt took
103.8 CPU-s with the network extracted against 98.5 on its schematic (one thread), so every
run simulates Magic's extraction as it is, without folding.

Drawing it cost the whole circuit 4.5 dB at tt on the OTA of commit b61e029 (th_sfdr 100.01
against 104.55 dBc on the schematic network; 100.40 against 105.27 at reltol 1e-5, so the drop
is not the solver's), HD3 in both. Copies of the extraction with one group of capacitors taken
out at a time (th_sfdr at tt, runs not kept) put 2.5 dB on B's capacitance to vss,
0.3-0.4 dB each on T to vss, B+ to B- and T+ to T-, nothing on the 5 % extra Cs, and the rest
on the drawn fingers; the groups add as phasors. Per fF, the capacitances to vss cost 2.5 to 5
times more than the couplings between the sides, so the cost is common-mode load, not a slower
differential loop: the extra HD3 stays the same from 38 to 48 ns into hold, while the
differential residue decays with a 5.5-7 ns time constant. It appears to be the level-dependent
part of the common-mode step at the start of hold, which the switched-capacitor CMFB is still
taking back at the read; that last step is inferred, not traced to a node. About 30 of B's
74 fF to vss is the m2 that joins the bottom plates under the array; joining them on m3 in the
gaps instead would also remove B+ to B-, and a copy with that much taken out read 101.26 dBc
(+1.25 dB). That change is not drawn. With the OTA and trim DAC as their units (commit
1ae1db2), the whole circuit reads 103.79 dBc at tt with the network extracted
(th_sfdr at tt, run not kept); the CI run's figures are in the README.

## Block budgets

Each block was sized to the budget below. Figures are from its block bench at tt unless named.

| block | budget | measured | run |
|---|---|---|---|
| switch pair | SFDR alone >= 86 dBc, Ron <= 50 ohm, gate voltage <= 1.95 V, drain-source <= 1.98 V | 95.2 dBc (94.3 on a mismatch sample at tt), 39 ohm, gate 1.932 V at ff_hot and 1.973 V at sf, 1.9 V, -40 C (over the 1.95 V budget), drain-source 1.943 V at ss_cold | switch_sfdr (extracted), th_sfdr and th_ready, CI run; the pair's Ron deck |
| OTA (as units) | A0 >= 70 dB, >= 60 dB at +/-0.6 V; GBW >= 60 MHz; PM >= 60 deg; <= 0.5 mA | 72.6 dB, 69.1 dB (61.5 dB at ss_hot, the lowest corner); 72.3 MHz; 73.7 deg; 0.43 mA (0.48 mA with the DAC) | ota_ac at the four corners with the DAC on the folding nodes (commit 5b9c5eb); the OTA's current alone from ota_ac without the DAC |
| OTA noise in hold | <= 140 uV | 132 uV (85 C, in the whole circuit) | th_noise |
| CMFB | CM within 20 mV of vocm 2 us after power-up | 0.25 mV | ota_cmfb_tran |
| trim DAC (as units) | span +/-21-26 mV, DNL <= 0.25 LSB, <= 40 uA | 27.5 mV (22.5-31.5 over the corners, over the budget's top at the hot corners), 0.234 LSB (worst of 8 samples), 50 uA (over budget) | trim_span; the current from ota_ac with and without the DAC |
| comparator | resolves 5 mV in < 5 ns, no idle current | 0.37 ns, 5 nA idle (leakage) | cmp_decide |
| bias | up within 2 us, <= 100 uA | 0.78 us, 45 uA (reference included) | bias_startup |
| clock generator | S1 0.3-0.5 ns after p1e, bhold >= 1 ns after s1, <= 50 uA | 0.34 ns (0.26 at ff_hot, 0.46 at ss_hot), 1.74 ns (1.31 at ff_hot), 21.8 uA | clkgen_edges at tt, ff_hot, ss_hot, with the pair's new loads on s1, s1b and bhold |
| hold-stage switches at ss_cold | S3 <= 300 ohm, S2, S2x, S4 <= 1 kohm | 283, 580, 580, 880 ohm | hold_ron at ss_cold on the extracted hold network (commit b61e029) |

The clock generator misses the lower end of its gap budget at ff_hot by 40 ps, because s1 now
drives less gate (m9s and m6 went). The order still holds there, because S1 itself opens only
as the bootstrap brings its gate onto the bottom plate, 0.30 to 0.47 ns after s1's edge.

The OTA's closed-loop thermal noise is kT/(beta CL) times the excess 1 + (noise conductance of
sinks, top sources and cascodes) / (that of the input pair), and the pair's gm cancels. So the
current the pair does not need is taken out of the cascode branch (top sources 70 uA, not
110 uA), the NMOS sinks, the noisiest devices, are degenerated with res_high_po, and the
cascodes are kept short. Currents are a 260 uA tail, 70 uA top sources, 200 uA sinks a side and
four 10 uA bias branches, about 0.43 mA at tt. With gm ~1.44 mS per input device, the GBW is
gm/(2 pi 2.5 pF), about 72 MHz at tt.

The OTA and the trim DAC are written as the units they will be drawn with, one instance line a
unit (spice/gaybo_units.py types both out): every PMOS source is a count of the 8/1 ibp diode
(tail 26, top sources 7 a side), the pair 22 x 10/1 lvt a side, the sinks 11 fixed and 10
CMFB units of 8.8/3 a side, the NMOS cascodes 10 x 7.3/1 and the PMOS cascodes 35 x 7/1 lvt a
side. The DAC's current comes from five of the tail's own 8/1 units split into 77 equal 2/4
legs, so its unit current is 5/77 of a tail unit (0.63 uA at tt), a ratio of counts that
follows the pair's current in layout; the bits take 2^k legs, one leg is fixed, one serves
calibration, and six legs into each folding node balance the sinks' common-mode current. The
span is then Iunit/gm1 with Iunit proportional to the pair's current, so it follows the pair's
1/(gm/Id): 22.5 mV at ss_cold, 27.5 at tt, 31.5 at ff_hot. Every run simulates both blocks
folded (bench/fold_units.tcl): each group of parallel units one instance with m and the
group's mismatch, 92 CPU-s for th_step at tt against 211 as units, with the same held values.

## Crossings

The four corners of the specification leave out some crossings of its ranges. Each block's
shortest bench was run once at six of them with `signoff sim bench/crossings.toml BENCH
--corner C`, on the extracted pair where a bench holds it and on the schematic otherwise. The
pair's benches, the clock generator's and the whole circuit's ran on commit 7b1d777 (th_sfdr
then ran at reltol 1e-4), with the OTA and the DAC of that time and the hold network as a
schematic; they were not run again. The OTA's, the CMFB's and the DAC's benches ran with the OTA
and the DAC as their units, folded (the netlists of commit 1ae1db2), ota_ac still without the
DAC on the folding nodes: with it, as at the four corners in CI, the phase margin reads 1.5 to
2 degrees lower and the gain about 0.5 dB lower. The comparator and the bias ran on commit
0343d51 and have not changed since.

| bench (block) | figure | ss 1.7 V -40 C, RC low | ff 1.7 V 85 C | ff 1.9 V -40 C | sf 1.9 V -40 C | fs 1.9 V -40 C | ff 1.9 V 85 C, RC high |
|---|---|---|---|---|---|---|---|
| switch_sfdr (pair, extracted) | SFDR, dBc (>= 72; budget 86) | 108.82 | 99.42 | 98.53 | 94.64 | 94.33 | 96.47 |
| switch_order (pair, extracted) | mcn after m9 opens, ns (>= 0.5) | 1.09 | 0.87 | 1.03 | 0.94 | 1.24 | 1.43 |
| switch_order (pair, extracted) | bottom plate lowest, V; top plate to gate, V | -0.045; 1.906 | -0.147; 1.725 | -0.131; 1.927 | -0.097; 1.963 | -0.135; 1.938 | -0.107; 1.919 |
| th_step (whole circuit, 0343d51) | error 40 ns into hold, mV (<= 1) | 0.0175 | 0.0654 | 0.0061 | 0.0158 | 0.0008 | 0.0232 |
| ota_ac (OTA, units folded) | phase margin, deg (>= 60) | 74.8 | 76.2 | 73.0 | 73.3 | 73.9 | 74.9 |
| ota_ac (OTA, units folded) | gain at +/-0.6 V, dB (budget 60) | 70.4 | 61.5 | 72.0 | 71.8 | 72.8 | 68.4 |
| ota_ac (OTA, units folded) | GBW, MHz (budget 60) | 87.9 | 64.7 | 82.7 | 89.1 | 80.5 | 64.4 |
| ota_ac (OTA, units folded) | A0, dB (budget 70) | 73.2 | 71.7 | 73.2 | 72.7 | 74.2 | 72.3 |
| ota_cmfb_tran (CMFB, OTA and DAC units folded) | CM error 2 us after power-up, mV (-20..20) | -1.7 | 8.6 | -6.5 | -12.8 | -4.6 | 1.7 |
| trim_span (trim DAC, units folded) | span, mV (>= 20; 21.0 project) | 22.49 | 31.39 | 23.99 | 22.11 | 24.94 | 31.51 |
| cmp_decide (comparator) | decision, ns; polarity | 0.51; ok | 0.34; ok | 0.28; ok | 0.32; ok | 0.37; ok | 0.30; ok |
| bias_startup (bias) | start-up, us (budget 2) | 0.58 | 0.64 | 0.79 | 0.76 | 0.76 | 1.04 |
| clkgen_edges (clock generator) | s1 after p1e, ns; bhold after s1, ns | 0.29; 1.85 | 0.28; 1.43 | 0.29; 1.53 | 0.30; 1.55 | 0.33; 1.75 | 0.40; 1.98 |
| th_sfdr, th_ready (gate voltage) | vgs_max, V (<= 1.98) | | | 1.932, 1.936 | 1.964, 1.973 | 1.940, 1.946 | |
| th_sfdr, th_ready (drain-source) | vds_max, V (<= 1.98) | | | 1.932, 1.936 | 1.964, 1.973 | 1.960, 1.960 | |
| th_sfdr, th_ready (whole circuit) | SFDR, dBc (>= 62); first valid, mV (<= 1) | | | | 98.93; 0.036 | 108.41; 0.045 | |

Every row that these benches judge holds at these six crossings. The tightest is the
gate-source and drain-source voltage at sf, 1.9 V, -40 C: 1.973 V in th_ready, set by mkq and
m8 as S1 closes, 7 mV under the limit. The same point at ss, 1.9 V, -40 C (high passives), which
CI now runs as a corner of the rows vgs_max_1v9_cold, vgs_max_cal_1v9_cold, vds_max_1v9_cold and
vds_max_cal_1v9_cold beside tt and ff, misses the limit: 2.019 V in th_sfdr and 2.017 V in
th_ready (CI run of e3dc412, listed in signoff/pending). th_offset ran at none of the
crossings. The OTA's block budgets now hold at all six: its gain at full output swing is lowest
at ff, 1.7 V, 85 C (61.5 dB against 60) and its GBW at ff, 1.9 V, 85 C with high passives
(64.4 MHz against 60); both missed before the OTA was written as units. The trim span is
tightest at sf, 1.9 V, -40 C: over eight mismatch samples it read 21.78-22.62 mV folded
(`--samples 8`, netlists of commit 1ae1db2), 21.63-22.50 mV with the units simulated one by one.

## Mismatch

Mismatch runs use fixed seeds (`--samples N` runs seeds 1..N). th_offset draws 16 samples at
each corner, switch_sfdr and trim_span 8, th_sfdr 4 at tt. In the folded OTA and DAC each group
of parallel units draws its mismatch once, with the group's area, which gives the same spread
as its units drawn one by one but not the same value for a given seed: over 8 samples the
folded trim span's smallest sample read 0.15-0.16 mV above the units' at each corner (runs of the unit and folded
netlists under build/, not kept).

| row | samples | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|---|
| th_offset (after trim) | 16 a corner | 0.005-0.622 mV | 0.003-0.458 mV | 0.022-0.710 mV | 0.024-0.757 mV | CI run |
| switch_sfdr_mismatch, switch_sfdr_budget_mismatch | 8 | 94.27-96.20 dBc | 99.49-112.0 dBc | 97.34-99.59 dBc | 94.90-97.63 dBc | CI run |
| th_sfdr_mismatch | 4 | 100.85-104.80 dBc | | | | CI run |
| trim_span_mismatch, trim_span_margin_mismatch | 8 | 27.15-28.07 mV | 22.15-23.01 mV | 29.51-30.41 mV | 31.11-32.12 mV | CI run |

The trim span is the tightest of these. Its smallest value, 21.78 mV, came at sf, 1.9 V,
-40 C over eight samples (21.63 mV with the units simulated one by one; see the crossings
above), 0.78 mV over the 21.0 mV that the project keeps. The pair alone keeps 8 dB over its
86 dBc budget on every sample.
