# Dunlin charge-sensitive preamplifier, datasheet

Dunlin is one channel of a charge-sensitive preamplifier for a bump-bonded X-ray imaging sensor
on IHP SG13G2. Every 10 us frame it converts 0 to 40 fC of electron charge from a 1 pF detector
into a falling output step of 10 mV/fC. The first stage is a charge amplifier around a folded
cascode OTA whose feedback is Cf in series with Rz in parallel with Cz. This zero-pole network
doubles the signal at the first stage's output, and the pole of Rp and Cp in the de-boost stage
cancels the zero, so the response is flat while the de-boost stage's noise counts half when
referred to the input. All passives of both stages are unit devices of one cell, so the zero and
the pole track, and a 3-bit static trim on Rz corrects what is left. A test-charge mode, run by the
sequencer dunlin_seq, steps binary cap_cmim plates between two tester levels so that a tester can
sweep eight charges on every die.

csa_ota, zp_network and reset_switch are drawn; deboost_ota, bias and test_array are schematics.
Every figure below names its run and its view:

- **extracted**: the drawn core as Magic extracts it (capacitance only), with the other blocks as
  schematics, in the CI run of commit 74927c6 (`.ci/run` in a fresh clone with an empty HOME, all
  four sign-off configurations SIGNOFF PASS).
- **schematic**: all blocks as schematics, in runs outside CI that are named with them.
- **model**: the real-number SystemVerilog model, with parameters that the model bench measured on
  the extracted core at the same corner.

## Ports

| port | direction | description |
|---|---|---|
| IN | analog in | detector bump, rests at VREF1 (0.29 V at typical, extracted, model bench of the CI run of commit 74927c6) |
| OUT | analog out | 0.66 V at rest at typical (same run), falls 10 mV/fC, drives 2 pF |
| VDDA, VSSA | supply | analog, 1.08 to 1.32 V |
| TRIM[2:0] | digital in | static Rz trim code, 4 nominal |
| PD | digital in | power-down, VDDA domain, high is off; the same control drives the sequencer's PD |
| TESTH, TESTL | analog in | test levels from the tester, 0.70 and 0.30 V, each within 50 mV, driven in normal mode too; TESTH - TESTL must not exceed 0.40 V, so that code 7 stays within full scale, and a wider step fails the test-mode gain at the fast corner |
| VDDD, VSSD | supply | sequencer, 1.08 to 1.32 V |
| CLK | digital in | 10 MHz |
| RST_N | digital in | asynchronous logic reset, active low |
| TEST_EN | digital in | test mode, synchronised, taken at a frame boundary |
| RST_IN | digital in | reset request in normal mode |
| PD | digital in | power-down, held at least two clock cycles |
| SAMPLE, BUSY | digital out | strobes for the tester |

In test mode each frame of 100 clock cycles holds reset in cycles 0 to 9, gives a baseline SAMPLE
at cycle 25, steps the selected plates to TESTL at cycle 30 and gives the signal SAMPLE at cycle
50, 2 us after injection. Eight frames run codes 0 to 7, and BUSY falls after code 7. Plate bit k
carries 2^k units of Cu = Cf/14, so code 7 puts 40 fC on IN and the ideal step is
2 Ctest (TESTH - TESTL) / Cf.

PD stops the channel and holds the sequencer. While PD is high, and for 201 to 202 clock cycles
(20 us) after it falls, RST is high and PLATE, SAMPLE and BUSY are low, so that no frame samples a
bias that has not returned. A sweep that PD interrupts is abandoned, and if TEST_EN is still high a
new sweep starts at code 0 once the hold ends. After power-up, release RST_N at least four clock
cycles before PD falls, so that the 20 us hold covers the bias start-up, or keep TEST_EN low until
20 us after the supplies are up. A sweep opened during start-up reads its first frame wrong.

## Operating conditions

| item | range |
|---|---|
| supply, VDDA and VDDD | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| detector | 1 pF behind 100 Ohm, charge with 5 ns edges |
| load on OUT | 2 pF |
| frame rate | 100 k frames/s |

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, resistors, capacitors and
bipolars wcs) and fast (ff, 1.32 V, 85 C, bcs).

## Performance

| row | limit | typical | slow | fast | view, bench |
|---|---|---|---|---|---|
| conversion gain, trim code 4 | 8.5 to 11.5 mV/fC | 10.02 | 9.19 | 10.59 | extracted, gain |
| INL, eight amplitudes, best-fit line | at most 1 % FS | 0.108 | 0.120 | 0.594 | extracted, trim |
| settling 2 us after 40 fC, after trim | at most 1 % | 0.019 | 0.176 | 0.075 | extracted, trim |
| settling with mismatch, 10 samples | at most 1 % | 0.158 worst | | | extracted, match |
| ENC, 1 kHz to 10 MHz | at most 350 e- rms at slow, 85 C | 235.4 (stretch row, 200: missed) | 236.9 at 85 C | | extracted, noise |
| test-mode gain against 2 Ctest/Cf | at most 5 % | 0.33 | 0.64 | 4.39 | extracted, test |
| test-mode gain with mismatch, 10 samples | at most 5 % | 1.18 worst | | | extracted, match |
| csa_ota phase margin, integrating and reset | at least 55 deg | 73.2 | 77.2 | 69.3 | extracted, stability |
| deboost_ota phase margin, both states | at least 55 deg | 82.3 | 87.0 | 81.5 | extracted, stability |
| start-up from zero | at most 20 us | 5.2 | 8.5 | 2.7 | extracted, startup |
| VZ linear swing at 1.08 V, -20 C | at least 450 mV | | 649 | | extracted, headroom |
| analog power over a frame | at most 600 uW | 481 | | | extracted, power |
| eight-code sweep run by dunlin_seq | at most 2 % FS at typical, 5 % at every corner | 0.40 | 0.89 | 4.72 | extracted, frames |
| model gain against the transistors, 40 fC settled | at most 2 % at typical | 0.036 | | | model against extracted, model |
| dynamic range on the model, 100 frames (stretch) | at least 61 dB | 59.8 (missed) | | | model, model |

The ENC is a .noise estimate of the integrating state. ngspice has no periodic noise analysis, so
the sampled kT/C of the reset and of the held references, which correlated double sampling in the
next stage removes, is not in it. The model bench also runs at slow and fast outside its rows
(`make long`, in the run that doc/model_long.md names, before the second cut of the signal path),
where the model's gain was within 0.012 % and 0.41 % of the transistors'.

The rows below are the channel's own, beyond the specification. They gate CI like the others.

| row | limit | typical | slow | fast | view, bench |
|---|---|---|---|---|---|
| overshoot of the 40 fC step past its final value, after trim | at most 5 % | 0.05 | 0 | 0.15 | extracted, trim |
| de-boost slew rate over the largest dOUT/dt of a linear 40 fC step | at least 3 | 4.19 | 3.35 | 4.75 | extracted, trim |
| 20 fC step in the frame after 400 fC, against a clean frame's | at most 1 % FS | 0.29 | 0.43 | 0.23 | extracted, overload |
| supply current with PD high | at most 1 uA at typical | 0.70 | 0.31 (printed) | 7.61 (printed) | extracted, powerdown |
| supply current within 5 % of its working value after PD falls | at most 20 us | 4.8 | 8.0 | 2.5 | extracted, powerdown |
| start-up on a 100 us VDDA ramp, after the ramp ends | at most 20 us | 0 | 0 | 4.7 | extracted, ramp |
| first two frames of the sweep after PD in the middle of it | at most 2 % FS at typical, 5 % at every corner | 0.40 | 0.89 | 0.98 | extracted, pdsweep |

The fast corner's test steps and eight-code sweep read about 4.5 % low, close to the 5 % limit. The
80 uA tail that gives the slew rate leaves the mirror of deboost_ota's first stage near triode at
ff, 85 C, and the de-boost stage's open-loop gain falls there (design notes, Large-signal
settling). A wider mirror takes the test error at fast to 1.8 %, but its start-up operating point
failed at fast in ngspice, so it is not in this release.

### Large-signal step

A 40 fC hit leaves OUT with the same shape as a 4 fC hit, so the chain is linear to full scale.
Most of the earlier 15 % overshoot was linear: with zp_network inside csa_ota's loop, VZ rises
with two poles, not Rz Cz alone, and R1 C1 now sits below both (C1 of 28 units). The de-boost OTA
slews at 6.7, 3.2 and 11.7 V/us at typical, slow and fast against largest slopes of 1.59, 0.94 and
2.46 V/us for a linear 40 fC step. The trim search nulls the residue four rise times after the hit
(1.44, 2.30 and 0.82 us), where only the tail of the pole-zero mismatch is left, and picks code 2
at every corner. The residue at 0.5 us is 8.2, 21.9 and 1.2 %, which is the chain's own rise.

![Step response to 40 fC](plots/step.png)

### Overload

After ten times full scale in one frame the next frame's 20 fC step reads within 0.43 % FS of a
clean frame's at every corner. A clamp in deboost_ota keeps the gate of its output sink within
about 30 mV of its rest level during the overload, so the stage does not wind up to VDDA, and a
boost held for about 0.2 us brings it back inside the reset. The clamp stays off in normal frames
and costs 0.11 e- of ENC.

### Power-down

PD high stops the bias block and every branch it feeds. The supply current is then 0.70 uA at
typical, 0.31 uA at slow and 7.6 uA at fast, where it is the leakage of the wide devices at 85 C;
the limit of 1 uA binds at typical. IN and VZ sit at 15, 10 and 50 mV at typical, slow and fast, the holds
follow their taps to VSSA, and OUT is held near VSSA (8 mV at typical, model bench). A detector in csa_ota arms the filter
bypass again whenever the bias carries no current, at every power-up and every PD release, so the
supply current returns within 5 % in 4.8 us at typical and 8.0 us at slow, and a 100 us supply
ramp needs at most 4.7 us more. PD raised and released in the middle of a test sweep leaves the
next two frames within 0.98 % FS. The real-number model takes PD with the wake-up time constant
that its bench measures (1.7 us at typical).

### Crossings

Each block's short benches ran once, outside CI, at the crossings that the supply and temperature
ranges allow (schematic, before the core was drawn; design notes, Crossings). Every row held where
the bench ran. At ff, 1.32 V, 85 C with wcs passives the stability bench found no operating point
until it was seeded from the channel's own power-up. On the drawn core of commit 4d76504, whose
circuit is that of this release, the margins there are 77.8 deg for csa_ota and 89.5 deg for
deboost_ota (`signoff sim` with a scratch configuration at that crossing, extracted).

| crossing | gain mV/fC | INL % FS | settle % | test % | csa / de-boost PM deg | start-up us | VZ swing mV |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -20 C, res and cap bcs | 11.12 | 0.116 | 0.012 | 0.57 | 69.7 / 73.3 | 3.6 | 640 |
| ss, 1.32 V, -20 C, wcs | 9.25 | 0.104 | 0.112 | 1.53 | 83.3 / 81.7 | 6.7 | 857 |
| ss, 1.08 V, 85 C, wcs | 9.20 | 0.094 | 0.042 | 1.05 | 76.9 / 76.6 | 4.6 | 561 |
| ff, 1.08 V, 85 C, bcs | 11.09 | 0.110 | 0.001 | 0.38 | 69.2 / 66.0 | 2.1 | 560 |
| ff, 1.08 V, 85 C, res and cap wcs | 9.21 | 0.093 | 0.028 | 1.06 | 79.2 / 75.8 | 3.6 | 594 |
| ff, 1.32 V, 85 C, res and cap wcs | 9.23 | 0.093 | 0.008 | 1.30 | 77.8 / 89.5 (extracted, commit 4d76504) | 3.5 | 812 |

### Sequencer

| row | limit | figure | view, bench |
|---|---|---|---|
| self-checking bench around the model, with PD raised in normal mode and in a sweep | no failure | 0 failures, worst step 0.36 % FS | model and RTL, logic |
| outputs unknown after reset in Icarus | none | 0 | RTL, logic |
| stock OpenROAD flow, route violations | none | 0 | routed layout, flow |
| setup and hold slack at slow, 5 % derate | at least 0 ns | 59.29 and 0.273 | routed layout, flow |
| setup and hold slack at fast, 5 % derate | at least 0 ns | 59.71 and 0.114 | routed layout, flow |

The flow times the routed sequencer with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty, one corner at a time (CI run of commit 74927c6). The routed sequencer has 173 cells in a
core of 10,680 um2. The setup slack is set by PD's path through gates to the outputs, which spends
the 20 ns budgets of both ports.

## Real-number model

model/dunlin_model.sv is a real-number model of the channel for Icarus. It integrates the node
equations of both stages once a nanosecond: a single-pole OTA driving VZ, Cf, Rz and Cz with the
stray from IN to VZ, the de-boost stage with R1, C1, Rp and Cp, the test plates, the reset with the
de-boost shunts, the linear span of VZ and OUT, the idle current at IN, and five seeded noise
sources (parallel current at IN, white and flicker series voltage at the first stage's input, Rz's
own current, and a white source at the de-boost input). PD stops the model's bias: both stages'
gain-bandwidth products follow it, OUT sits at its power-down level, and after PD falls the bias
returns with a time constant that the bench measures on the core. The model bench measures every parameter
from the block benches at its corner, including the spread of Rz/Rp over ten fixed-seed mismatch
draws of zp_network alone (0.83 % at typical), and holds the model's 40 fC step against the
transistors' in the same run.

| figure | typical | slow | fast |
|---|---|---|---|
| transistor gain, 40 fC settled, mV/fC | 10.018 | 9.201 | 11.029 |
| model gain, 40 fC settled, mV/fC | 10.021 | 9.202 | 10.983 |
| model against transistors at the signal sample, % | -0.183 | -0.028 | -0.412 |
| ENC of the fitted sources over 1 kHz to 10 MHz, e- rms (the .noise spectrum's) | 236 (237) | 216 (215) | 399 (396) |
| Rz/Rp spread, ten mismatch draws, % | 0.83 | 0.83 | 0.83 |

The typical column is the model bench of the CI run of commit 74927c6. Slow and fast are the model
bench runs of `make long`, whose commit doc/model_long.md names; that commit predates the second
cut of the signal path, and `make long` was not run again on this release. The slow column's band ENC is at -20 C, the
corner's own temperature, not at the ENC row's 85 C. The trim code is 4 throughout.

The model is linear within its limits, so its INL over 64 amplitudes shows only where a code meets
a limit. Its dynamic range is full scale (400 mV) over the rms of the step between the sequencer's
two samples in frames with no charge, which is the noise that a tester reads.

| long record of the model (`make long`) | typical | slow | fast |
|---|---|---|---|
| INL over 64 amplitudes, % FS | 0.000 | 0.004 | 0.000 |
| frame noise over 1,000 frames, mV rms | 0.465 | 0.374 | 0.566 |
| dynamic range, dB | 58.7 | 60.6 | 57.0 |

doc/model_long.md holds these records with the run that wrote them.

## Area

| block | area | view |
|---|---|---|
| csa_ota | 24,628 um2 | drawn, signoff CELL.area_um2 in the CI run of commit 74927c6 |
| zp_network | 17,850 um2 | drawn |
| reset_switch | 12,232 um2 | drawn |

deboost_ota, bias and test_array are not drawn. The sequencer's routed core is 10,680 um2 (flow).

## Not met and open

- The stretch rows are missed: ENC at typical is 235.4 e- against 200 e- (noise bench, extracted),
  and the model's dynamic range is 59.8 dB over 100 frames (model bench) against 61 dB. The input
  device's gate current noise and Rz set the ENC (design notes, Noise accounting).
- The fast corner keeps little margin on the test steps and the eight-code sweep (4.39 % and
  4.72 % FS against 5 %), from the de-boost mirror's headroom (design notes, Large-signal
  settling).
- The operating point is fragile in ngspice at hot, fast corners. The noise and stability benches
  seed it from the channel's own power-up; the other benches' plain operating points converge in
  this release, and no log of the CI run shows the transient fallback (design notes, Open
  findings).

## Bench scaffolding

The noise and stability benches hold the state just after reset with noiseless DC servos (1 uA/V
through a 0.01 Hz low-pass) on IN and on both reference holds. Bench resistors of 10 GOhm were
tried first, and the gate and leakage currents pulled those nodes tens of mV off. The model bench
uses the same arrangement. The noise and stability benches seed their operating points with every
node of the core's power-up from zero in reset, run on for 5 us after reset is released for the
integrating state. Each bench prints the held levels and fails if VZ is more than 2 mV from VREF1 or a hold more than 2 mV from its tap.

## Plots

Drawn by doc/plots.py from the folder of the CI run of commit 74927c6 (generated, committed).

![Eight-code transfer and INL](plots/transfer.png)

![Output noise density and ENC](plots/noise.png)

![Frames waveform](plots/frames.png)

Layout of the drawn blocks, from their GDS (layout/picture.py):

![csa_ota](pictures/csa_ota.png)
![zp_network](pictures/zp_network.png)
![reset_switch](pictures/reset_switch.png)
