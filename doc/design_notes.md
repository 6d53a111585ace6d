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
- The logic bench (tb/dunlin_seq_tb.sv, benches/logic.py) drives the sequencer with its inputs on
  falling clock edges and reads every output half a nanosecond after each falling edge, so that a
  read never races the model's 1 ns step. OUT is read half a clock after each SAMPLE rise, as the
  frames bench does. RST_N is driven high at time zero and falls at 20 ns in both benches, because
  a 0 at time zero need not trigger the asynchronous reset.
- PD reaches RST, PLATE, SAMPLE and BUSY through gates, so the channel is held in reset the moment
  PD rises, with no clock. Its fall goes through a two-flop synchroniser and then a 200-cycle count,
  so the hold ends 201 to 202 cycles (20 us) after PD falls, which covers the bias's wake-up. The
  hold abandons a sweep and restarts the frame counter as the logic reset does, so a TEST_EN still
  high opens a whole new sweep at code 0 once the hold ends. A PD pulse shorter than two clock
  cycles holds RST only while it lasts; PD is a static mode control. The logic bench raises PD once
  in normal mode and once in the middle of code 3 of a sweep, checks every output at each of the
  482 falling edges of the two holds, and then checks the new sweep's eight steps through the model.
- The flow (flow/flow.py) counts route violations from the router's metrics, because the detailed
  router and make exit 0 with violations left. The platform reads ABC's clock period from the SDC
  with sed and reads 0 where the period is a Tcl variable, so the configuration sets it.

## Revision for the drawn core

The figures in this section come from the schematic, from `signoff sim` runs of single benches made
while each change was tried. The sign-off figures of the revised design are in the README.

- **Start-up took 19.8 us at the slow corner, against 20 us.** The supply current showed two causes.
  During the bypass, the 5 uA from the bias block had to pull csa_ota's 44 pF of filter capacitance
  down by 0.45 V, which took until about 10 us. Then the de-boost output mirror stayed low while its
  1 MOhm, 3 pF gate filter settled with about 5 us. Fix: smaller filters in csa_ota (below) and a
  320 kOhm filter resistor in deboost_ota (corner near 160 kHz). Start-up is now 7.0 us at slow,
  4.0 us at typical and 2.0 us at fast, and 2.1 to 6.7 us at the crossings.
- **csa_ota's bias filters were far larger than the noise needs.** They held about 37,000 um2 of
  cap_cmim and 16 mm of rhigh. With the capacitors cut by six and the resistor strings by four, the
  ENC moved from 261.5 to 262.7 e- at slow and 85 C, and from 271.4 to 272.5 e- at typical, because
  the hold-side device already cancels most of the tail coupling. We keep the smaller filters: RF and
  RS of five 308.5 um segments, RG of three, CF of four 30 um units, CS and CG of one each. csa_ota now
  holds about 9,800 um2 of cap_cmim and 4.5 mm of rhigh. Sharing the filters with the bias block was
  not tried, since the filters left are small beside the transistors.
- **The frames bench at slow reached its operating point only through the transient fallback.**
  The sequencer's outputs are 0 at the operating point, so the channel is not in reset there. The
  holds then float, and the solution put the VREF1 hold at 0.69 V and VREF2 at 0.74 V. The first
  frames carried the holds' recovery, and with the revised blocks code 1 read 4.6 % FS high. Fix:
  the bench starts from power-up with no operating point (VDDA ramped in 1 us), the tester requests
  reset for the first 10.6 us, and the sweep starts at 10.7 us. The worst error at slow is now
  0.59 % FS and the log carries no convergence note.
- **The half-size dummies sat at VDDA while the channel integrates.** A replica diode (MG5N,
  0.15/12 um, from the dummy gates to the VREF1 tap, fed by the 0.15 uA pull-up) now holds the dummy
  gates one Vgs above VREF1, 0.80 V at typical. The ENC at typical went from 272.5 to 266.1 e- (the
  reset_switch share from about 56 to 19 e-), the idle drift from 2.0 to 1.3 mV over 6 us, and the
  pedestal at VZ from 5.6 to 6.2 mV. A 0.15/4 um diode (0.69 V) gave 265.7 e- with a 7.1 mV pedestal.
  A lower on-level for the switches themselves was tried with RSTG's high level held at 0.9 V by a
  bench source: the pedestal at VZ fell to 2.9 mV, but the reset loop's margin at slow fell to
  66.5 degrees and the level would need a regulated rail of its own. It is not kept, because the
  pedestal is common to both samples and the correlated double sampling takes it out.
- **zp_network's resistors are now equal units.** The unit is r = Ru/16 = 19.5 kOhm (0.5 x
  5.925 um). R1 is 16 r, Rp 33 r, Rz 58 r with trim segments of 8, 4 and 2 r (3 % steps), and the
  shunts 4 and 8 r. Rp/R1 moved from 29/14 to 33/16, which lowers the gain by 0.4 %. The Rp/4 shunt
  is 8 r for 8.25 r, which moves OUT's reset level by about 6 mV.
- **The rhigh units stalled the operating point at hot, fast corners.** With 133 units, ngspice
  reported a singular matrix in the shunt strings, which dangle from VZ and OUT while the shunt
  switches are open, and gmin and source stepping failed: the stability bench at the fast corner
  (ff, 1.32 V, 85 C) and the start-up bench at ff, 1.08 V, 85 C lost their operating point. Fix at
  the time: starting guesses at the reset levels in the channel and core decks, and 1e15 Ohm from
  each node to ground. Both were replaced once the core was drawn (below).
- **The drawn zp_network lost 3.5 % of gain.** The extracted block puts 5.2 fF from IN to MID and
  1.5 fF from IN to VZ across Cf, and Magic's extraction adds about 0.27 fF across every MIM unit
  on top of the model's own capacitance (1.9 % on Cf). With the first layout the gain read 9.75 mV/fC
  at typical and 8.93 at slow, and the frames bench at typical missed its row at 2.42 % FS, since
  every test step came out short. Fix: Rp is 34 r (Rp/R1 = 2.125), Rz 60 r plus the 8 r segment, and
  C1 60 Cu, which fills the 12 x 12 core of the capacitor array with no dummies inside it. The
  resistor row has 140 units, mirror-symmetric with no centre unit. The gain is now 9.20, 10.05 and
  11.02 mV/fC at slow, typical and fast, and the frames bench at typical reads 0.49 % FS (`signoff
  sim`, zp_network and reset_switch extracted, csa_ota schematic).
- **The extracted rhigh bodies slowed every operating point.** Magic leaves each resistor body as a
  node held only by capacitance, and signoff ties it to ground through 1e15 Ohm, below ngspice's
  default pivot tolerance of 1e-13. The gain bench took 17 minutes at fast. A pivot tolerance of
  1e-20 brought it to 24 s, and was later replaced (below).
- **With csa_ota extracted, operating points failed by chance.** The CI run of the drawn core
  (commit 5b8e232, extracted core) lost the reset-state operating point of the stability bench at typical and fast and
  of the start-up bench at fast; in a local `signoff run --only spec` of the extracted core, the
  power bench's transient fallback found a wrong state (268 uW against 405). Removing the starting guesses fixed the fast corner's integrating state
  and broke the reset state; taking the extracted reset_switch's parasitic capacitors out (which
  play no part at DC) also fixed it. Where ngspice fails, its iterates run past 1e10 V (r3_cmc's
  vmax warning) and end in NaN, and a run seeded with every node of a converged solution
  converges at once, so the solution exists and the iteration diverges on the way to it. Not
  mended at its cause; what was found is under Open findings. What is kept: 1e12 Ohm from every
  node (1 pA/V, which moves IN by 13 uV at fast) in place of 1e15 Ohm with a pivot tolerance of
  1e-20, a relative pivot threshold of 1e-2, no starting guesses in the decks, and in the csa_ota
  configuration a gmin stepping factor of 3. With these, in the CI run of commit 7e8d0a1 (the
  sign-off run in the README, extracted core), every run of the four configurations reaches its
  operating point directly except sample 5 of the match bench (Open findings).
- **The extracted csa_ota made every bench three times slower.** Magic writes each finger as a
  device of its own, 269 transistors for the schematic's 35, and the gain bench at typical took
  72 s against 22 s with csa_ota's schematic (copies of its deck run alone, the other two drawn
  blocks extracted). The channel's spec check took 18 minutes on 8 cores (local `signoff run
  --only spec`, extracted core).
  Fix: `make pex` merges the parallel fingers of each transistor into one instance with m equal to
  the finger count (layout/merge_fingers.py), keeping every parasitic capacitor, and the
  configurations name that netlist as csa_ota's extraction. The gain deck's copy at typical reads
  10.047 mV/fC against 10.049 with the separate fingers and takes 28 s; a local spec check took
  11.6 minutes, and 588 s in the CI run of commit 7e8d0a1.
- **The hold capacitors and csa_ota's large capacitors are 30 um units**, since Magic's cap_cmim
  stops there: six 25.8 um units per hold, four 28.85 um units for the 5 pF compensation capacitor.

## Drawn core

csa_ota, zp_network and reset_switch are drawn by one Magic script each (layout/), with the kit's
device generators and the matching that each block needs. Each block's layout notes describe its
floorplan, its ports and the failures met while drawing it. The three blocks are simulated as
extracted (capacitance only) in every bench of the channel configuration, and each has an analog
configuration of its own with DRC, LVS and its row.

- zp_network: one row of 140 equal rhigh units, mirror-symmetric and interleaved, with two dummies
  at each end; a 12 x 12 common-centroid MIM array in a ring of dummies; IN on Metal3 under a VSSA
  strip, with a VSSA ladder round the Cf and Cz rows.
- csa_ota: M2 between the two halves of M1 in one n-well on TAIL, with dummies; MN1 and MN2 in five
  rows of 14 fingers, ABBA, alternating by row; the filter strings as straight segments under the
  capacitor columns.
- reset_switch: S1 and S2 each as one diffusion strip with its dummy on the same gate line, sharing
  the IN or MID columns; the holds as two 2 x 3 arrays beside the switches.
- The gds target reads Magic's log, because a Tcl error inside a generator (a helper proc that
  shadowed Tcl's `string`) left empty device cells in a GDS that was still written.

## Crossings

Each block's short benches ran once, outside CI, on the revised schematics at the crossings that the
specification's ranges allow (configuration build/dev/crossings.toml, not committed; `signoff sim`
for gain, stability, start-up, headroom, trim and test). Every row held where the bench ran.
These runs predate zp_network's recentring and the drawn core; with the drawn core only the
stability bench at ff, 1.32 V, 85 C, wcs was run again, and after four attempts without a figure
the fifth (below) measured it.

| crossing | gain mV/fC | INL % FS | settle % | test % | csa / de-boost PM deg | start-up us | VZ swing mV |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -20 C, res and cap bcs | 11.12 | 0.116 | 0.012 | 0.57 | 69.7 / 73.3 | 3.6 | 640 |
| ss, 1.32 V, -20 C, wcs | 9.25 | 0.104 | 0.112 | 1.53 | 83.3 / 81.7 | 6.7 | 857 |
| ss, 1.08 V, 85 C, wcs | 9.20 | 0.094 | 0.042 | 1.05 | 76.9 / 76.6 | 4.6 | 561 |
| ff, 1.08 V, 85 C, bcs | 11.09 | 0.110 | 0.001 | 0.38 | 69.2 / 66.0 | 2.1 | 560 |
| ff, 1.08 V, 85 C, res and cap wcs | 9.21 | 0.093 | 0.028 | 1.06 | 79.2 / 75.8 | 3.6 | 594 |
| ff, 1.32 V, 85 C, res and cap wcs | 9.23 | 0.093 | 0.008 | 1.30 | 77.8 / 89.5 (drawn core, commit 4d76504) | 3.5 | 812 |

- At ff, 1.32 V, 85 C with wcs passives the stability bench found no operating point in the reset
  state, even with the starting guesses and the shunt, so its margins were not measured there. The
  same bench with the earlier, lumped zp_network found an operating point that was not the state
  after reset. A third attempt on the drawn core added gmin stepping by factors of 3 to the 1e12 Ohm
  per node and the pivot threshold of 1e-2 (`signoff sim` of the stability bench at that crossing,
  outside CI); the operating point still failed and the transient fallback stopped with "timestep
  too small". It stays open in signoff/pending, with no figure.
- A fourth attempt looked for the cause in the operating point alone, with the stability bench's
  netlist at that corner and `op` as its only analysis (ngspice outside CI, one run per case, the
  drawn core as extracted). At ff, 1.32 V, wcs the integrating state failed at 65, 70, 75, 80, 85
  and 90 C and converged at 60 C, so the failure does not follow temperature. Replacing the three DC
  servos with 1 MOhm to fixed levels, or the IN servo alone, let it converge, and so did the
  all-schematic channel with typical passives. Over 15 cases (the five other crossings, the three
  corners, and ff, 1.32 V, wcs from 60 to 90 C in 5 C steps) the IN servo at 1 uA/V failed in 7
  integrating and 4 reset states. At 100 nA/V every integrating state converged, with VZ 1 mV from
  VREF1, but 4 reset states still failed, where S1 and not the servo sets IN. The fast corner's
  reset state was among them, although the sign-off run's stability deck converges there. Source or
  gmin stepping in 50 fixed steps, or both, converged in none of the 15 failing cases, and a
  transient operating point with the supplies ramped failed at typical too. KLU, alone or with node
  damping, left ff, 1.32 V, wcs failing at most of 60 to 90 C in both states. Its singular-matrix
  warnings name an internal node of deboost_ota's rhigh filter resistor, and the rhigh model warns
  throughout that its voltages pass their validity bound, so Newton's steps take the rhigh units far
  outside their range before the run fails. The stability bench with the 100 nA/V servo at the
  crossing (`signoff sim`) converged in the integrating state but reached the reset state only
  through the transient fallback, in a state with a loop gain of 2e-7, so it gave no figure. The
  cause is still not found; the closed DC loop of csa_ota through S1 or the servo is where Newton's
  outcome turns, and the bench is unchanged.
- A fifth attempt took the route around Newton's path: the stability bench became a command bench
  that seeds the operating point with every node of the core's own power-up from zero at that
  crossing (40 us in reset, then, for the integrating state, 5 us after reset is released). Both
  states converge at once, to the live state: VZ within 0.10 mV of VREF1, the holds within 0.27 and
  0.10 mV of their taps, OUT at 0.53 V, so ngspice found no second, dead state to start in. On the
  circuit of commit 4d76504 (`signoff sim` of the stability bench with a scratch configuration
  build/cross.toml at ff, 1.32 V, 85 C, res, cap and hbt wcs, drawn core extracted) csa_ota's
  margin is 77.8 deg (86.4 integrating, 77.8 in reset, crossovers 2.35 and 32.7 MHz) and
  deboost_ota's 89.5 deg (89.5 integrating, 96.9 in reset). The crossing left signoff/pending with
  these figures. OUT rests 0.09 V lower there than before the second cut of the signal path (0.53
  against 0.61 V in the same run on commit 4c173d1, which gave 76.9 and 78.1 deg).
- At ff, 1.08 V, 85 C with bcs passives the trim search ends at code 0, the end of the range, with
  a residue of 0.001 %. The range has no margin left at that crossing.
- The bias current into csa_ota (start-up bench) is 2.63 uA at the slow corner, 5.06 uA at typical
  and 10.19 uA at the fast corner, and 3.1 to 9.1 uA at the crossings. The two ends of the span are
  the slow and fast corners, where every row is signed off in the channel, so csa_ota, deboost_ota
  and reset_switch are shown working over the whole span there rather than in benches of their own.

## Large-signal settling

A 40 fC hit on the drawn core overshot its final value by 15 % at typical, with VG 108 to 122 mV
off virtual ground and OUT's steepest slope in proportion to the bias current. The figures below
come from `signoff sim signoff/dunlin.toml BENCH --corner CORNER` with csa_ota, zp_network and
reset_switch extracted and deboost_ota, bias and test_array as schematics. The circuit is that of
commit 5d85ff0, which commit 1bcc4f1 restores after the mirror trials below, and the benches are
those of commit 61dd2bd unless a run names another.

- **Most of the overshoot was linear.** The zero-pole network sits inside csa_ota's loop, so the
  closed-loop VZ has two poles near 0.13 and 0.15 us, not the single Rz Cz pole at 0.24 us that
  R1 C1 was sized to cancel (an AC reading at typical made before this change, not repeated here).
  The zero of R1 C1 then lifted OUT past its final value. Fix: C1 of 28 units in place of 60, so
  R1 C1 (about 0.125 us) sits just below both poles. The freed array units are dummies on VSSA.
  OUT now has the same shape at 4 fC and 40 fC (overshoot 0.71 and 0.69 % at code 3, typical),
  and VG's peak scales with the charge (7.5 and 74 mV at typical, 6.5 and 64 mV at slow, 9.4 and
  94 mV at fast), so the chain is linear to full scale. These waveforms were read in one ngspice
  session per corner on the trim bench's netlist of commit 5d85ff0, outside signoff.
- **deboost_ota slewed.** Its 20 uA tail against the 8.5 pF Miller capacitor gave about 2.4 V/us.
  Fix: an 80 uA tail with 2.8 kOhm of source degeneration in each input branch, which keeps the
  pair's gm near its old value and so keeps CC.
- **The slew run did not slew.** It drove deboost_ota as a follower with a 0.35 V step. Over the
  window it reads, the degenerated pair was not fully steered (the off side still carried 9 to
  29 uA at typical and 23 to 44 uA at fast), and with both inputs at OUT's level (0.62 V) the tail
  fell to 22 uA at slow. The run read 6.53, 4.45 and 8.62 V/us at typical, slow and fast. Fix: the
  run is an inverting stage with unity gain about VREF2 from the bias block, as in the channel,
  with 0.8 pF (Cp) from OUT to VG beside the 2 pF load. A 1.2 V drive step takes VG about 0.5 V
  off VREF2 and the off side carries under 1 uA. The run now reads 6.71, 3.15 and 11.83 V/us.
  At slow the tail is only 54 uA at rest and 48 uA while slewing, because CS sits 0.17 V below
  VDDA at 1.08 V.
- **The trim search did not see the pole-zero match.** A mismatch between Rz Cz and Rp Cp leaves a
  tail with the time constant Rp Cp (about 0.36 us at fast, 0.53 us at typical, 0.73 us at slow).
  At 2 us that tail has nearly gone at fast, where codes 4, 5 and 6 read 0.026, 0.039 and
  -0.031 %, so the search picked code 5 and OUT overshot by 2.1 %. The residue at 0.5 us is mostly
  the chain's own rise (6.8 % at typical, 21 % at slow), which no code removes, and even at a
  weight of 0.02 it moved the choice from code 2 to code 3 at typical and slow. The chain's rise
  decays about as slowly at slow as the tail at fast, so no fixed reading time serves every corner.
  Fix: the search nulls the residue at four rise times (10 to 90 %, of the code-4 hit) after the
  hit, one time for every code. That is about 1.45 us at typical, 2.3 us at slow and 0.82 us at
  fast, where one code moves the residue by 0.4 to 0.6 % and the rise has decayed. The criterion
  is now the tail of the pole-zero mismatch alone.
- **The 80 uA tail pushed M4 toward triode at hot corners.** Four times the current in the
  64/8 um mirror raised its Vgs well above X1, which M6 holds near its own Vgs (D1 at 0.41 V and
  X1 at 0.20 V at fast). The first stage lost gain: at fast the conversion gain fell from 11.03 to
  10.59 mV/fC, the INL rose from 0.111 to 0.595 % FS and the test-mode gain error from 0.23 to
  4.38 %. All three rows are still met. Three wider mirrors were tried, and none is kept:
  - 256/8 um, the old current density (commit 600fa75): the test step at fast read 0.991 of ideal,
    but D1's fourfold gate capacitance kept M4 sinking while the pair slewed, and the slew margin
    at slow fell to 2.97 (trim bench).
  - 128/4 um, the same W/L at the old gate area (commit 2591d49): the test error at fast was
    1.09 %, the INL at fast 0.106 % FS and the slew rate 7.55 and 3.38 V/us at typical and slow,
    but the stability bench found no operating point at fast ("timestep too small" after gmin and
    source stepping).
  - 128/8 um, twice the old W/L (commit 9ccf46e): the test error at fast was 1.75 %, the INL
    0.105 % FS, the slew margin at slow 3.16, and the stability bench converged at all three
    corners, but the start-up bench's operating point from a zero guess failed at typical.

  - 128/8 um again, on the merged channel with power-down and the anti-windup clamp (commit
    4d76504 with that one change, `signoff sim` per bench outside CI): the test-mode gain error at
    fast was 1.79 %, the INL at fast 0.105 % FS, the slew margin at slow 3.16 and 4.13 at fast,
    the phase margins 73.2 / 85.2 / 69.3 deg (csa_ota) and 80.1 / 85.2 / 74.0 deg (deboost_ota) at
    typical, slow and fast, the overload row 0.42 % FS at slow, and start-up at typical and slow
    5.1 and 8.5 us. This time the start-up bench's operating point failed at fast ("timestep too
    small" after the transient fallback).

  The mirror is back at 64/8 um. The failures of the last three sizes are of Newton's path to the
  operating point, which is already fragile at hot, fast corners (Open findings), and the start-up
  bench takes its working current from a plain `op` with no seed. Seeding it from the channel's
  own power-up, as the noise and stability benches now are, is the likely way to the wider mirror.

| trim bench | typical | slow | fast |
|---|---|---|---|
| code | 2 | 2 | 2 |
| overshoot, % | 0.047 | 0 | 0.156 |
| residue at 0.5 us, % | 8.18 | 21.92 | 1.14 |
| residue at 2 us (settle row), % | 0.016 | 0.178 | 0.077 |
| tail read at, us after the hit | 1.44 | 2.30 | 0.82 |
| INL, % FS | 0.108 | 0.120 | 0.595 |
| slew rate, V/us | 6.71 | 3.15 | 11.83 |
| largest dOUT/dt of a linear 40 fC step, V/us | 1.59 | 0.94 | 2.45 |
| slew margin | 4.21 | 3.35 | 4.82 |

The cost of the whole change, before (sign-off figures of the drawn core) and after:

| figure | before | after |
|---|---|---|
| ENC, slow at 85 C (noise bench), e- rms | 263.46 | 236.02 |
| ENC, typical (noise bench), e- rms | 259.6 | 234.60 |
| csa_ota phase margin, typical / slow / fast, deg | 72.66 / 76.82 / 68.41 | 72.97 / 77.13 / 68.70 |
| deboost_ota phase margin, typical / slow / fast, deg | 77.93 / 84.42 / 68.27 | 82.59 / 87.18 / 81.77 |
| power, typical, uW | 407 | 476.8 |
| conversion gain, typical / slow / fast, mV/fC | 10.05 / 9.20 / 11.03 | 10.02 / 9.19 / 10.59 |
| test-mode gain error, typical / slow / fast, % | 0.62 / 0.86 / 0.23 | 0.33 / 0.64 / 4.38 |
| start-up, typical / slow / fast, us | 4.2 / 7.2 / 2.1 | 5.02 / 8.25 / 2.64 |
| INL, typical / slow / fast, % FS | 0.105 / 0.101 / 0.111 | 0.108 / 0.120 / 0.595 |
| settling with mismatch, 10 samples, worst, % | 0.093 | 0.124 |
| test-mode gain with mismatch, 10 samples, worst, % | 1.49 | 1.87 |
| VZ linear swing at slow, mV | 650 | 649.7 |
| eight-code sweep (frames bench), typical / slow / fast, % FS | 0.57 / 0.95 / 0.57 | 0.36 / 0.88 / 4.72 |

The smaller C1 lowers the de-boost stage's gain for noise above Rz Cz, which we take to be why the
ENC fell; the bench's shares before the change were not read again. The degeneration resistors add
31.6 and 31.2 e- at slow and 85 C. The start-up grows by 0.6 to 1.1 us. The four-times larger tail
device on the 320 kOhm bias filter is the likely cause, which was not checked.

- Open: the search now sits at code 2 of 0 to 7 at every corner. At ff, 1.08 V, 85 C with bcs
  passives the earlier search ended at code 0 (Crossings), and the tail criterion asks for lower
  codes at fast, so the range is probably short there. That crossing was not run again. Recentring
  Rz by about four units would put the corners near code 4, and needs zp_network redrawn.
- Open: the fast corner keeps the loss of the 80 uA tail in the 64/8 um mirror (above). The
  eight-code sweep there is 4.72 % FS against a limit of 5 %, the test-mode gain error 4.38 %
  against 5 %, and the INL 0.595 % FS against 1 %. All are met, with little margin left, and the
  frames bench runs at code 4, two codes from the trimmed match.

## Overload

After a charge of ten times full scale (400 fC) the next frame must read its 20 fC step within 1 %
FS of a clean frame's. benches/overload.sp runs a clean 20 fC frame, the overload in the next and
20 fC again, read at the sequencer's samples. Figures in this section come from `signoff sim
signoff/dunlin.toml overload --corner CORNER` on the drawn core as extracted, with deboost_ota,
bias and test_array as schematics, unless a run outside CI is named. The cause and the three
attempts were worked out on the circuit of commit 5d85ff0 (80 uA de-boost tail, C1 of 28 units),
where the row read 25.5 % FS at slow, 6.72 % at typical and 0.009 % at fast. deboost_ota and
zp_network of commit 566bc3c are those of 5d85ff0, and the table below is measured on it.

- **deboost_ota winds up and leaves its rail late.** At slow the overload stops VZ at 1.08 V, IN
  falls to 0.16 V, VG rises to 0.73 V and OUT sits at 1 mV, so the first stage of deboost_ota
  drives X1, the gate of the 640/8 um output sink, to 1.07 V. When the reset starts, VZ is back at
  VREF1 within 0.2 us, but the first stage discharges M6's gate at only 0.5 to 0.7 V/us. OUT left
  its rail 1.6 us after the start of the reset, 0.6 us after the R1/4 and Rp/4 shunts had opened,
  so Cp's charge then decayed with the whole Rp Cp and the baseline sample read 0.12 V low (ngspice
  outside CI on the bench's netlist, with X1, D1, CS and VG probed). The VREF1 hold follows IN by
  about 10 mV during the overload, but it is sampled again within the reset, and IN is back at
  VREF1 when the reset ends, so the holds were left as they are.
- **Attempt 1, a clamp on X1 (MW1 to MW3 in deboost_ota).** Two fingers of M6 against one unit of
  M7 pull WINDUP low once X1 is about 30 mV above rest, and MW3 then steers the tail into the
  mirror, so X1 stops near 0.28 V at slow instead of VDDA. A 40 fC step moves X1 by 15 to 20 mV
  (outside CI), so the clamp stays off in normal frames. The row read 1.25 % FS at slow, 0.049 % at
  typical and 0.25 % at fast. At slow the loop closes about 0.25 us into the reset, and the stage
  then leaves the rail with its degenerated pair about 0.1 V off balance. That gives about 14 uA of
  differential current, so OUT was still 40 mV short when the reset ended.
- **Attempt 2, MW3 fed from VDDA with 2 pF on WINDUP.** The capacitor was to keep MW3 on while the
  stage leaves its rail. The row read 0.083 % FS at slow, 0.18 % at typical and 0.22 % at fast, but
  with the delay inside the clamp's loop the clamp became a relaxation oscillator during the
  overload. At slow OUT rose to 0.99 V about 1.3 us into the overload and rang for the rest of the
  frame, so the figure depended on where the ringing stood when the reset came. MW3 from VDDA
  without the capacitor oscillated too (ngspice outside CI). Dropped.
- **Attempt 3, the clamp of attempt 1 with a held boost (RH, CH, MW4 and MW5).** WINDUP reaches MW4
  through 450 kOhm and 1 pF, so MW4 stays on for about 0.2 us after X1 comes back, and MW5 then
  adds at most 20 uA, a quarter of the tail, to M1's share. The boost is bounded below the tail, so
  MW3 still closes the clamp with the boost fully on and the overload state is steady. With the
  switch between MW5 and the mirror the row read 0.45 % FS at slow, 0.22 % at typical and 0.27 % at
  fast, but the stability bench at fast found no operating point (dynamic and true gmin stepping
  and source stepping failed from the power-up seed). With the switch on the supply side the
  operating point converged, and the row read 0.49, 0.24 and 0.21 % FS. This is the design.
- **Tried outside CI and not taken (ngspice on the bench's netlist, slow).** Holding the de-boost
  shunts 0.3 us past the end of the reset, with a close variant of attempt 1, read 0.41 % FS, but
  the clean 20 fC step moved from 181.5 to 179.7 mV. VZ shifts by 6 mV when R1's shunt opens while
  the first stage already integrates, so the gain and trim rows would move. An ideal clamp holding
  VZ below 0.75 V took that variant from 1.09 to 0.92 % FS only.
- What is left at typical and fast (about 0.2 % FS) was not traced further.
- The slew run of the trim bench overdrives deboost_ota, and the clamp holds X1 at 0.34 V there
  where it reached 0.91 V without it. On commit 600fa75 the slew rate at slow read 2.836 V/us with
  the clamp and 2.842 V/us without it (the trim bench's slew run alone, in ngspice outside CI, on
  the same netlist), so the clamp does not limit the slew.

On commit 566bc3c, before (deboost_ota of that commit) and after the change, each row at the
corner closest to its limit (`signoff sim signoff/dunlin.toml BENCH --corner CORNER`):

| row | corner | before | after |
|---|---|---|---|
| overload_recovery, % FS | slow / typical / fast | 25.5 / 6.72 / 0.009 | 0.491 / 0.241 / 0.211 |
| X1's peak in the overload, V | slow / typical / fast | 1.072 / 1.139 / 1.170 | 0.334 / 0.325 / 0.347 |
| enc, e- rms (deboost_ota's share) | slow, 85 C | 236.02 (80.71) | 236.13 (80.87) |
| inl, % FS | slow / fast | not run | 0.120 / 0.595 |
| settle, % | slow / fast | not run | 0.178 / 0.030 |
| overshoot, % | slow / fast | not run | 0 / 0.208 |
| slew_margin | slow / fast | not run | 3.346 / 4.742 |
| pm_csa, deg | typical / slow / fast | not run / not run / 68.70 | 72.97 / 77.12 / 68.70 |
| pm_deboost, deg | typical / slow / fast | not run / not run / 81.77 | 82.33 / 86.95 / 81.51 |
| test_gain, % | fast | not run | 4.398 |
| function_corners, % FS | fast | not run | 4.706 |
| gain, mV/fC | slow | not run | 9.185 |
| power, uW | typical | not run | 478.3 |
| vz_headroom, mV | slow | not run | 649.6 |
| startup, us | slow | not run | 8.29 |

The change costs 0.11 e- of ENC. MW1 adds 2.5 uA at rest (on commit 600fa75 the power bench read
476.6 uW before and 478.1 uW after), and MW3 to MW5 carry current only during an overload and for
about 0.2 us after it. On commit 9ccf46e, with the wider mirror that commit 1bcc4f1 took back, the
row read 0.483, 0.229 and 0.224 % FS.

## Noise accounting

The noise bench integrates each device's output noise over 1 kHz to 10 MHz and refers it to the
input through the measured gain. The table splits the terms of the CI run of commit 4d76504 at
typical (ENC 235.4 e-, trim code 2, 10.02 mV/fC, drawn core extracted) by device and by noise
part, from the bench's integrated record (noise_integrated.raw). Terms add in power. The split
scripts were run by hand on that record and are not committed.

| term | ENC, e- rms | parts, e- rms | floor and lever |
|---|---|---|---|
| M2, csa_ota's IN device, 200/0.3 um | 148.5 | gate shot 120.8, flicker 79.1, channel 34.5 | gate shot: the gate current's 2 q Ig integrated on the input from the band edge f1, ENC^2 = 2 Ig / (4 pi^2 q f1), about 145 e- for the 67 pA that M2 drew at typical before this revision; it grows as the square root of the gate area. Flicker falls as the area grows, in proportion to (Cdet + Cgs) / sqrt(WL). With IN at 1.28 pF of which about 0.25 pF is M2's gate, the sum of the two is least near 31 um2, where it gives about 132 e- against 144 e- now (by hand, the channel term held). |
| M1, csa_ota's hold-side input device, 320/0.75 um | 72.5 | gate shot 46.2, flicker 41.6, channel 37.2 | the gate shot part is M1's gate current integrated on the 6 pF VREF1 hold, which the loop carries to IN; it falls with a larger hold and grows as the square root of M1's area. The flicker and channel parts are M1's share of the pair's input noise, as for M2; its four times larger area keeps its flicker below M2's. |
| MN1 and MN2, folding sinks, 280/4 um each | 35.2 and 33.1 | channel 28.6 and 26.6 | white drain current noise referred through M2's gm, in proportion to sqrt(gm of the sink) / gm of the pair; a lower sink gm (longer, or degenerated) lowers it. |
| Rz, zp_network, MID to VZ | 106.1 | thermal | Rz's noise across Cz and Cf gives kT Cf^2 / (Cf + Cz) of charge at the input over all frequencies, about 131 e- at 27 C with Cf = 206 fF and Cz = 193 fF, of which the band holds 106 e-. With the zero-pole gain fixed at 2 (Cz = Cf) it goes as sqrt(Cf), so only a smaller Cf with a larger de-boost ratio lowers it. |
| R1 and Rp, zp_network | 57.7 and 40.3 | thermal | the de-boost stage's input and feedback resistors, referred through the first stage's doubled gain. R1 C1 and Rp Cp are fixed by the pole and zero, so lower resistors need larger capacitors. |
| deboost_ota | 70.6 | RS1 and RS2 29.1 and 28.4, M7 27.8, M3 and M4 24.6 and 22.9 | the source degeneration added for the slew rate costs about 40 e- of it; a smaller Miller capacitor would give the slew rate at a lower tail with less degeneration. |
| csa_ota bias filter device (extracted x68, 2.1/0.3 um, VBN1D) | 28.9 | flicker 28.9 | flicker of a small pMOS on the sinks' bias filter; a larger device or more filtering lowers it. |
| reset_switch, bias, test_array | 15.8, 11.7, 3.4 | | |

At slow and 85 C, where the ENC row binds, the same run gives 236.9 e-. The stretch row asks for
200 e- at typical, which needs about 124 e- taken out in power. The two largest terms, M2's gate
shot noise and Rz, are set by the band edge with the gate current and by Cf. No device was changed
for noise here.

## Real-number model

model/dunlin_model.sv integrates the channel's node equations once a nanosecond: the first stage
as a single-pole OTA driving VZ from IN, Cf from IN to MID, Rz with Cz from MID to VZ, the de-boost
stage with R1 and C1 in and Rp and Cp in feedback, the test plates on Ctest, an ideal reset of the
first stage with the R1/4 and Rp/4 shunts in the de-boost stage, the linear span of VZ and OUT as
limits, the idle current at IN, and five noise sources. Every parameter is measured in the model
bench at the run's corner (benches/model.py, dunlin/model.py):

| parameter | block bench |
|---|---|
| Cf, Cz, C1, Cp, Rz at each code, R1, Rp, both shunts, the IN to VZ stray | zp_network alone, each element pair read as the current that one node's AC drive sends into the other's source at 100 kHz |
| Ctest of each plate bit | test_array alone, the charge into IN as each bit steps |
| gain-bandwidth of each OTA, IN's capacitance, the hold coupling, MID's and VG's capacitance | the core in the integrating state with the stability bench's probes |
| DC gain of each stage, VZ and OUT span | the core with IN driven from the VREF1 tap, as the headroom bench |
| noise densities | a fit to the input-referred .noise spectrum of the core |
| Rz/Rp spread | zp_network alone, ten fixed-seed mismatch draws |
| wake-up time constant, OUT in power-down | the core held in reset with PD high from 2 to 12 us, the supply current's return to within 5 % taken as ln 20 time constants |

PD stops the model's bias: both stages' gain-bandwidth products scale with it, the nodes return to
their rest levels and OUT sits at its power-down level. After PD falls the bias returns with the
wake-up time constant.

Failures met on the way, from the model bench at typical on the drawn core:

- **The first stage's gain read 11,000 where the transistors give about 420.** The gain was taken
  from the stability bench's voltage probe as CSAOUT over IN. That probe sits between the OTA and
  its load, so the ratio is the OTA's gain without R1, and below about 100 Hz the DC servo on IN
  adds a second path from VZ. The model then read 1.4 % high. Fix: the DC gain comes from the
  headroom arrangement (489 at typical, R1 and the de-boost input as the load), and only the
  gain-bandwidth product from the probe, above 1 kHz.
- **The VREF1 hold follows IN.** In a 40 fC transient IN falls by 0.47 mV and the hold by
  0.07 mV, through the gate of the hold-side input device. The hold's share, 0.13 at 100 kHz, is a
  model parameter, and the first stage amplifies IN less that share.
- **0.3 fC of the 40 fC were missing at VZ.** zp_network has 1.5 fF of wiring from IN straight to
  VZ, which Cf's measurement between MID and IN did not see. The model carries it as cfb. With
  these three, the model's settled gain is within 0.04 % of the transistors' and its gain at the
  signal sample within 0.06 % (model bench, typical).
- **Three input-referred noise terms fell 8 % short over the band.** White parallel current and
  white and flicker series voltage at the input gave 241 e- where the .noise spectrum gives 262 e-.
  Fix: Rz's own current noise across Rz and a white source at the de-boost input, each placed where
  it acts, with the densities fitted by non-negative least squares; the fit then gives 265 e-.

## Power-down

PD is a VDDA-domain input, high for off. In the bias block an inverter makes PDB, and PD pulls GP to
VDDA and GN to VSSA, so the core, the reference string and the three output mirrors stop. MS4 opens
the start-up injector, MPX precharges X, and MPU1 to MPU3 pull the three bias outputs to VDDA. With
IBIAS at VDDA, csa_ota's detector (MBD against the long sink MDS) drops DET. MPU then holds TM at
VDDA, which shorts RF, RS, RK and RG again, and MOD holds OUT near VSSA. RST is held high around
power-down, so IN follows OUT through S1, and the holds follow their taps to VSSA. When PD falls the
bias restarts through the injector, DET rises once MBD outruns MDS, and MTD discharges TM as at
power-up. The same detector arms the bypass on every supply ramp, fast or slow.

Figures with csa_ota, zp_network and reset_switch extracted and the other blocks schematic. The
first columns are `signoff sim signoff/dunlin.toml BENCH --corner C` on commit 6c04c1b, before the
de-boost and overload changes were merged; the last are the CI run of commit 74927c6, on the
merged channel.

| figure | typical | slow | fast | CI run of 74927c6, typical / slow / fast | bench |
|---|---|---|---|---|---|
| supply current with PD high, uA | 0.69 | 0.31 | 7.57 | 0.70 / 0.31 / 7.61 | powerdown |
| IN with PD high, mV | 16.2 | 10.6 | 50.5 | 14.5 / 10.0 / 50.3 | powerdown |
| wake-up after PD falls, us | 3.90 | 6.70 | 1.95 | 4.80 / 7.98 / 2.49 | powerdown |
| start-up on a 100 us VDDA ramp, after the ramp, us | 0.45 | 0 | 7.63 | 0 / 0 / 4.71 | ramp |
| first two frames of the new sweep after PD, % FS | | | | 0.40 / 0.89 / 0.98 | pdsweep |

The current at fast is leakage of the wide devices at 85 C. The row holds at typical only and the
stretch row prints it at the other corners.

The power-down and ramp benches also ran once at four crossings, outside CI (a scratch
configuration build/cross.toml with the channel's cells and its own corners, not committed):

| crossing | current with PD high, uA | wake-up, us | 100 us ramp, us |
|---|---|---|---|
| ss, 1.08 V, 85 C, res and cap wcs | 0.90 | 4.51 | 12.17 |
| ff, 1.08 V, 85 C, res and cap bcs | 5.25 | 1.97 | 19.96 |
| ff, 1.32 V, -20 C, res and cap bcs | 1.20 | 2.94 | 0 |
| ss, 1.08 V, -20 C, res and cap bcs | 0.31 | 3.29 | 1.89 |

The ramp at ff, 1.08 V, 85 C meets the start-up limit by 0.04 us. There MBD outruns MDS while
VDDA is below 0.2 V, so DET follows VDDA from early in the ramp and TM never rises above 0.18 V
(the channel already draws 24 uA at 0.32 V). The bypass is thus barely armed, and VBN1 follows the rest of the ramp through RK, still
creeping by 1 mV in 5 us at the end of the run. A longer timer or a lower RK would buy margin at
some cost in ENC and area. Neither was tried.

- **Leaving power-down did not re-arm the filter bypass.** CT lifted TM only on a fast VDDA ramp, so
  after PD the tail gate came back through RF and CF and the sink gates through RK, which the design
  review estimated at 75 to 125 us. Fix: the bias detector arms TM whenever IBIAS carries no current.
- **A slow supply ramp missed the bypass too.** With VDDA ramped in 100 us, MTD discharged TM during
  the ramp, and an earlier run of the ramp bench found the supply current at typical still 7 % short
  30 us after the ramp ended. The detector holds TM up until the bias flows. With the detector's
  first sizes and RK at 1.6 MOhm the ramp still took 22.9 us at typical (schematic csa_ota), against
  7.6 us with RK halved. Fix: RK at 0.8 MOhm. With the final sizes, extracted, it takes 0.45 us.
- **Wide pMOS halves of the bypass switches left the bias short after release.** With MSS and MSU at
  20 um the supply current was still 3.3 % low 30 us after PD fell (typical, schematic csa_ota), and
  the 100 us ramp took 11.1 us against 7.6. We put this down to their channel charge, which kicks
  GS and GT when TM falls. Fix: MSS and MSU at a quarter of the nMOS width.
- **The detector's margin was 1.27 at the slow corner.** MDS at 0.15/40 um draws 0.47 uA at ss,
  1.08 V, -20 C, and MBD at a quarter unit only 0.60 uA there (a deck of the two devices on the
  kit's models, not committed).
  The 0.15 um device also broke Magic's Metal1 spacing and area rules. Fix: MDS at 0.3/40 um (about
  1 uA) and MBD at one unit (2.6 uA at slow), so the ratio is at least 2.6 at every corner. MBD costs
  2.6 to 10 uA of supply current.
- **With MOD at 0.3/8 um the csa_ota configuration lost the stability bench's operating point at
  fast.** The seeded operating point, gmin stepping, source stepping and the transient fallback all
  failed at ff, 1.32 V, 85 C (`signoff sim signoff/csa_ota.toml stability --corner fast`), while the
  channel configuration converged. With MOD left out, or at 0.3/16 um, the same seeds converged.
  MOD is off in the held state, so we take this for the fragile operating point of Open findings,
  whose cause is still not found. Fix: MOD at 0.3/16 um, which still holds OUT near VSSA in power-down.
- **The power-down current rang from point to point.** With trapezoidal integration the nearly idle
  channel swung the supply by 3.6 uA between time points at fast, around the right mean. The
  power-down bench uses Gear integration.
- The sweep deck first held RST through a kit OR gate on the sequencer's RST, because dunlin_seq
  did not take PD yet, and judged code 5 of a sweep that ran on (0.14, 0.61 and 0.51 % FS at
  typical, slow and fast). It now drives the sequencer's own PD from the same control as the
  channel's. The sequencer abandons the sweep and opens a new one after its hold, so the first two
  frames of the new sweep (codes 0 and 1) are judged, and the post fails if SAMPLE strobes inside
  the hold.

## Tools

- ngSpice_nospiceinit in the shared library crashes the process, and the library does not read the
  start-up file that signoff points SPICE_USERINIT_DIR at. The command benches send its lines
  themselves.
- A vector made in one ngspice plot is not seen from the next analysis's plot; the gain bench names
  it by its plot (ac1.cf_ff).
- A second checkout copied with rsync keeps the files' times, so `make sch` there can keep netlists
  older than their schematics. Touch the schematics, or clone with git.

## Open findings

Found while building the first cut, in a file or plan that the finder could not change. Each is
either handled as said or still open.

- The plan's gate current of about 0.1 pA at IN is 40 to 400 pA in the kit's models. Handled by the
  servos of the small-signal benches; the idle drift it causes (0.33 mV/us at typical, 2.2 mV/us
  at fast, trim bench) is taken off the charge runs, and it offsets the sampled steps of the frames
  bench by up to 1.4 % FS at fast. Open for the model.
- The bias block's output current spans 2.6 to 10.2 uA over the corners and crossings, while
  csa_ota's own robustness runs covered 3.5 to 7 uA. The whole-channel rows hold at the three
  corners and at the crossings (see Crossings), except the one stability run that found no
  operating point.
- About 20 % of the IN swing appears on the VREF1 hold through the pair's gate capacitance, which
  adds to the gain loss. The gain bench measures the total loss (1.8 to 2.5 %).
- The de-boost OTA gives 52 to 75 e- on its own, against 50 in the plan's budget.
- The de-boost stage's feedback factor (0.47 in the plan) was not measured; its loop gain was.
- csa_ota's IBIAS sensitivity is 1.09 uV/nA at 1 kHz at the fast corner, against under 1 elsewhere.
- Two signoff runs started together in one checkout can simulate a stale netlist. Runs here are
  made one after another.
- tool: Magic's netlist writer gives a net's whole diffusion area to the first device whose
  source and drain are both on that net, so one TAIL dummy of csa_ota carries as = 126 um2 and one
  VSSA sink dummy 400 um2. No current flows in either. Not mended; it is signoff's extraction.
- Magic's extraction adds about 0.27 fF across each MIM unit on top of the model's capacitance
  (1.9 % of a unit). The ratios hold; the gain reads about 1.8 % low in every extracted run.
- The generators draw 3.04 um MIM units and 5.93 um rhigh units on the 5 nm grid, against the
  schematic's 3.035 and 5.925 um. LVS accepts this; the extracted netlist carries the drawn sizes.
- VREF1 and VREF2 couple by 4.9 fF across the gap between the two hold arrays.
- **The operating point at ff, 1.32 V, 85 C is fragile.** Twelve copies of the stability
  bench's operating point at that corner were run (both states, the channel and the csa_ota
  configuration, at 84.8, 85 and 85.2 C). With 1e12 Ohm per node they converged in 5 of 12 with
  default pivoting, 5 with a relative pivot threshold of 1e-2, 1 with 0.1, 5 with 1e-2 and gmin
  at 1e-11, and 3, 9 and 8 with 1e-2 and gmin stepping factors of 1.5, 2 and 3; with 1e11 Ohm
  and 1e-2, in 5. The all-schematic channel failed 3 of 12 copies of its own, and a 1 MOhm load
  on the bias block's start-up node left 5 of 12. KLU converged in more single runs but breaks
  .noise. Typical and slow converged in every copy. The options kept are the ones with which
  every run of each configuration converges, which is a choice among outcomes, not a fix: a
  change to any netlist can lose the fast corner again. The cause is not found.
- In the CI run of commit 7e8d0a1 (extracted core), sample 5 of the match bench reaches the first operating point of its charge
  runs only through ngspice's transient fallback, and it gives the worst settling figure of the
  ten (0.093 % against 0.003 to 0.06 % for the others). Each run starts in reset, and its idle
  run, which is subtracted, starts from the same point. Gmin stepping by factors of 3 in the
  charge decks left sample 5 as it was and put fallback notes into the trim and test benches at
  typical and fast, so it was not kept. Open.
- The noise bench's operating point at typical diverged with the default gmin stepping, and
  stepping by factors of 3 mended it only by chance. The noise and stability benches now seed the
  operating point with every node of the core's own power-up in reset. Seeded at their reset
  levels, the shunt strings of R1 and Rp, which float once reset ends (sh2 moves 0.24 V), stopped
  the integrating state's operating point at typical with trim codes 1 and 7 (trim code 1 is the
  one the search picks there). Fix: for the integrating state the power-up releases reset and runs
  5 us on before the seeds are taken, and the stability bench seeds each state by its own run.
  With that, codes 1 and 7 converge at typical and the noise bench gives 259.6 e- at typical as
  before (`signoff sim` of the noise bench, extracted core, commit 4c173d1 before the second cut of
  the signal path).
- The ENC row's bench run at the fast corner at 85 C, which no row asks for, reads 429 e-, with
  135 e- from reset_switch, whose largest device share at typical and 85 C is the IN half of S1.
  This was not analysed further.
- Two `signoff sim` runs of one bench started together share an output folder; one needs --out.
- `signoff sim` judges a row at the corner it is asked for even when the row names fewer corners:
  pd_current read "missed" at fast and function_typical "missed" at fast in such runs, although
  neither row applies there. `signoff run` judges each row at its own corners only.
- **The trim bench lost its rows in the first CI run after the merges.** The slew run, which the
  large-signal work added, instantiates the bias block with its old pins, and the power-down work
  had given the block a PD pin, so ngspice stopped with "too few parameters for subcircuit bias"
  and inl, settle, overshoot and slew_margin had no value (CI run of commit 4d76504). Fix: the slew
  run ties PD to VSSA (commit 74927c6); the next CI run measured all four at every corner.
