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
  resistors from VZ to IN and from each tap to its hold. The input pair's gate current and the off
  switches' leakage are tens of pA, which moves IN by 0.1 to 2.5 V through 10 GOhm (79 mV in the
  first run, with ideal amplifiers). Fix: noiseless DC servos with a 0.01 Hz low-pass hold VZ at
  VREF1 and each hold at its tap. The noise and stability benches print the levels and fail beyond
  2 mV.
- **Dummies on IN and MID added gate shot noise.** The half-size dummies of S1 and S2 are on while
  the channel integrates, with about 0.9 V across their thin oxide. The shot noise of that gate
  current lands on IN and cost 60 e- (noise bench, typical). Fix: the dummies are gone. The charge
  that S1 and S2 inject at turn-off is a fixed pedestal, which the slowed gate edge keeps small and
  the correlated double sampling of the next stage removes.
- **The input pair's gate shot noise on the VREF1 hold.** The same gate current noise of the
  non-inverting device is integrated on its hold, 82 e- with 2 pF (noise bench, typical). Fix: both
  holds are 6 pF.

## csa_ota (first cut)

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
