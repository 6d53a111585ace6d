# Design notes

Each failure met on the way to the first cut, with its cause and its fix. Figures come from the
schematic runs named with them.

## Channel

- **The idle output drifts, and the drift fooled the trim search.** The thin-oxide input pairs draw
  tens of pA of gate current (67 pA per device at typical, up to 250 pA at fast), which IN takes
  through Cf. OUT ramps by 0.36 mV/us at typical with no charge at all (trim bench, typical). Read
  against a final value 6 us later, every trim code showed a negative residue and the search ran to
  code 0. Fix: the charge benches subtract an idle run (no charge, same session) from each charge
  run, so the residue and the steps are those of the charge alone. The bench prints the idle drift.
- **Bench resistors of 10 GOhm did not hold the integrating state.** The plan put noiseless 10 GOhm
  resistors from VZ to IN and from each tap to its hold. The input pairs' gate current and the off
  switches' leakage are tens to hundreds of pA, which moves IN and the holds by 0.1 to 2.5 V through
  10 GOhm. Fix: noiseless DC servos with a 0.01 Hz low-pass hold VZ at VREF1 and each hold at its
  tap. The noise and stability benches print the levels and fail beyond 2 mV.
- **ENC was 351 e- at typical in the first whole-channel run, against a budget of 192.** The noise
  bench, once it printed each device's share, showed three causes the budget did not have: the shot
  noise of the input pair's gate tunnelling current (about 180 e- for the IN device, 120 e- for the
  hold-side device on its 2 pF hold), the bias block's noise reaching IN through the tail of
  csa_ota (about 120 e-, then 300 e- once the bias block's final cut was in), and the gate current
  of the S1 dummy (60 e-). Fix, in three steps: the holds went to 6 pF; csa_ota filters its bias
  mirrors (about 230 Hz, with a start-up bypass) and sizes its hold-side device to cancel the tail
  coupling; the IN device went from 300/0.5 um to 200/0.3 um, which cuts its gate edge. The ENC is
  now 271 e- at typical and 261 e- at the slow corner at 85 C (sign-off run of commit 9b6adfd, schematic).
  The typical stretch row of 200 e- is still missed: the IN device alone gives about 175 e-, Rz 111
  and the dummy and S1 about 60 each.
- **Dummies on IN and MID add gate shot noise and idle drift.** The half-size dummies are on while
  the channel integrates, with about 0.9 V across their thin oxide. Their gate current noise cost
  60 e- at typical, and their gate current raises the idle drift of OUT from 0.36 to 0.65 mV/us
  (trim bench, typical). They were taken out for one run and put back, because the reset switch
  has half-size dummies by specification. The cost is carried in the ENC above.
- **S1 leaked into IN at the fast corner.** With its gate at VL (0.15 V) S1 is only 0.13 V below
  its source, and at 85 C it leaked about 70 pA from VZ into IN once a hit raised VZ. The residue
  at 2 us read -0.93 % whatever the trim code (trim bench, fast). Fix: S1 is a T-switch. Its two
  halves open together, and a clamp then holds the middle node at the VREF1 tap, so the half at IN
  sees almost no voltage. The residue at fast is now below 0.01 %.
- **The first cut's operating point failed at the slow corner.** With csa_ota's first cut and the
  bias block together, every operating-point method of ngspice failed at ss, 1.08 V, -20 C; either
  block alone converged. The revised csa_ota converges there. Its designer also found that single
  rhigh instances of 3 to 6 mm stopped the operating point, and draws them as 300 um segments.

## csa_ota

- The kit's nMOS Early voltage is 1 to 2 V at 0.15 V of Vds, so a plain cascode gave a DC gain of
  about 150. Fix: a small pMOS-input booster drives the output cascode's gate.
- With the booster referred to a bias tap, its noise and the tap's reached OUT through the sink's
  gds. Fix: the booster tracks the fold node FX.
- The reset loop had 50 to 58 degrees, from the S1 pole and a booster doublet near crossover. Fix:
  a 1 kOhm lead resistor in series with the 5 pF compensation capacitor and 1 pF on the booster
  output.
- At 85 C, 7 uA and VREF1 = 0.25 V the fold level rose with current and the gain at rest collapsed.
  Fix: wider sinks and a fold-level reference at the sinks' length.
- At 1.08 V and 85 C the top swing was 394 to 440 mV. Fix: a wider top mirror and cascodes.
- A narrow replica pMOS mirrored 6.5 % high. Fix: unit-width devices throughout the mirrors.
- Bias noise coupled into IN through the IN device's gate capacitance to TAIL (63 uV at OUT per nA
  into IBIAS, flat to 1 MHz). Fix: filters on the mirror gates and a hold-side device sized to
  cancel the path (under 1 uV/nA from 1 kHz, 1.09 at the fast corner).
- IBIAS had to charge the 34 pF filter, whose time constant is 0.7 ms. Fix: switches short the
  filter resistors from power-up until a timer node releases them. A timer node held at VDDA by nA
  broke the operating point, so its polarity was reversed to rest at 0 V.
- Gate leakage through the filter resistors shifted currents by 4 to 6 % after release. Fix: a
  shorter tail mirror and a small sink-gate resistor.
- Minimum-length bypass switches were too weak at the slow, cold corner. Fix: 20/1 um switches.
- Removing the output-cascode booster dropped the gain to 180. It stays, with a quieter 10 uA tail.

## deboost_ota and bias

- The bias noise dominated the de-boost OTA's output at 1 MHz through its 1:12 output mirror. Fix:
  a 1 MOhm, 3 pF filter on the mirror gates.
- A 30/0.5 um pair gave 57 e- of flicker noise. Fix: 120/0.5 um; larger gains nothing, because
  the gate shot noise on the hold grows with area.
- The loop gain varied by 4 to 8 dB over the output swing at hot corners. Fix: a 640/8 um second
  stage, a 64/8 um mirror and a short output source.
- A string on a mirrored constant-gm current is proportional to absolute temperature, about
  +-17 % over the range. Fix: a pMOS clamp across the string, whose falling Vsg cancels the slope.
- The taps had 95 kOhm of source resistance at the slow corner. Fix: 2.5 times the string current.
- The output sinks were 18 % off from DIBL. Fix: the cascode gate comes from a diode stacked on the
  core diode.
- The start-up node leaked down at the fast corner. Fix: a smaller pull-down and a larger pull-up.
- The de-boost stage settles to 0.1 % only 1.8 to 3.8 us after a step (its own bench). The tail has
  the Rp Cp time constant, so the Rz trim takes it up; the channel's settling row is met after trim.

## Sequencer and test array

- An adc_bridge with a gap between in_low and in_high gives X on every clock edge, and Verilog takes
  0 to X to 1 as two rising edges, so frames shrank to 5 us. Fix: both thresholds at VDDD/2.
- ngspice lowers the case of the path in sim_args. The .vvp was then not found, and the run went on
  with every sequencer output at 0 and no error. Fix: the compiled sequencer lives in build/rtl,
  and the frames bench fails unless it counts all sixteen SAMPLE strobes.

## Tools

- ngSpice_nospiceinit in the shared library crashes the process, and the library does not read the
  start-up file that signoff points SPICE_USERINIT_DIR at. The command benches send its lines
  themselves.
- A vector made in one ngspice plot is not seen from the next analysis's plot; the gain bench names
  it by its plot (ac1.cf_ff).

## Open findings

Found while building the first cut, in a file or plan that the finder could not change. Each is
either handled as said or still open.

- The plan's gate current of about 0.1 pA at IN is 40 to 400 pA in the kit's models. Handled by the
  servos of the small-signal benches; the idle drift it causes (0.33 mV/us at typical, 2.2 mV/us
  at fast, trim bench) is taken off the charge runs, and it offsets the sampled steps of the frames
  bench by up to 1.4 % FS at fast. Open for the model.
- The bias block's output current spans 2.6 to 10.2 uA over the corners and crossings, while
  csa_ota's own robustness runs covered 3.5 to 7 uA. The whole-channel rows hold at the three
  corners; the crossings are not run yet.
- About 20 % of the IN swing appears on the VREF1 hold through the pair's gate capacitance, which
  adds to the gain loss. The gain bench measures the total loss (1.8 to 2.5 %).
- The de-boost OTA gives 52 to 75 e- on its own, against 50 in the plan's budget.
- The de-boost stage's feedback factor (0.47 in the plan) was not measured; its loop gain was.
- csa_ota's IBIAS sensitivity is 1.09 uV/nA at 1 kHz at the fast corner, against under 1 elsewhere.
- csa_ota now holds about 37,000 um2 of cap_cmim and 16 mm of rhigh, mostly bias filters. The
  layout will have to place them.
- The start-up row is met at the slow corner by 1 % (19.8 us against 20 us).
- At the slow corner the frames bench's operating point converges only through ngspice's
  transient fallback (gmin stepping fails, source stepping then a transient op finish it); the
  other corners and the other benches at slow converge directly. The cause is not found yet. The
  first frame, a reset in normal mode, sets the channel's state before any sample is read.
- Two signoff runs started together in one checkout can simulate a stale netlist. Runs here are
  made one after another.
