# Dunlin

Dunlin is a single-channel charge-sensitive preamplifier for an X-ray imaging sensor on IHP SG13G2.
It converts 0 to 40 fC of electron charge from a 1 pF detector into a falling output step of
10 mV/fC, every 10 us frame, from 1.08 to 1.32 V on sg13_lv devices between -20 and 85 C. Noise is
managed by zero-pole transformation: Rz in parallel with Cz, in series with the feedback capacitor
Cf, doubles the signal at the first stage's output, and a matching pole in the de-boost stage
restores a flat response, so the de-boost stage's noise counts half when referred to the input. A
test-charge mode, run by the sequencer dunlin_seq, sweeps eight charges on every die.

```
              TESTH TESTL  PLATE[2:0]
                   |  |      |
                +-----------------+      Cf   [Rz || Cz]             Rp || Cp
                |   test_array    |   +--||--+--/\/\--+       +-----/\/\-----+
 detector       +--------+--------+   |     MID       |       |              |
 1 pF   IN ------------- +------------+--|-\          |       |   |-\        |
                         |               |  >---------+- VZ --+-R1||C1--|  >---+--- OUT
                         |        VREF1 -|+/  csa_ota                VREF2 -|+/     (2 pF load)
                   reset_switch: S1 (IN-VZ, T-switch), S2 (MID-VZ),         deboost_ota
                   R1/4 and Rp/4 shunts, 6 pF VREF holds, slow gate drive
                   bias: constant-gm beta multiplier on rhigh, start-up, VREF1, VREF2, VL
                   dunlin_seq (SystemVerilog): RST, PLATE, SAMPLE, BUSY
```

## Results

All figures below come from the CI run of commit 74927c6 (`.ci/run` in a fresh clone with an empty
HOME, which runs `signoff run` on signoff/dunlin.toml and on the three analog configurations; all
four end in SIGNOFF PASS). csa_ota, zp_network and reset_switch are drawn and simulated
**extracted** (Magic, capacitance only; csa_ota with its fingers merged, `make pex`); deboost_ota,
bias, test_array and the reset buffer are schematics. signoff labels each row "met on the
schematic" because those four have no layout; every transistor figure in this table is from the
extracted core. The ENC is a .noise estimate of the integrating state and holds no sampled kT/C
terms. doc/datasheet.md has the same figures with the model's and the crossings'.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| conversion gain, trim code 4, extracted | 8.5 to 11.5 mV/fC | 10.02 | 9.19 | 10.59 | gain |
| INL, eight amplitudes, extracted | at most 1 % FS | 0.108 | 0.120 | 0.594 | trim |
| settling 2 us after 40 fC, after trim, extracted | at most 1 % | 0.019 | 0.176 | 0.075 | trim |
| settling with mismatch, 10 samples, extracted | at most 1 % | 0.158 worst | | | match |
| ENC, 1 kHz to 10 MHz, extracted | at most 350 e- at slow, 85 C | 235.4 (stretch 200, missed) | 236.9 at 85 C | | noise |
| test-mode gain error, extracted | at most 5 % | 0.33 | 0.64 | 4.39 | test |
| test-mode gain with mismatch, 10 samples, extracted | at most 5 % | 1.18 worst | | | match |
| csa_ota phase margin, smaller of integrating and reset, extracted | at least 55 deg | 73.2 | 77.2 | 69.3 | stability |
| deboost_ota phase margin, smaller of both states, extracted core | at least 55 deg | 82.3 | 87.0 | 81.5 | stability |
| start-up from zero, extracted | at most 20 us | 5.2 | 8.5 | 2.7 | startup |
| VZ linear swing at 1.08 V, -20 C, extracted | at least 450 mV | | 649 | | headroom |
| analog power over a frame, extracted | at most 600 uW | 481 | | | power |
| eight-code sweep by dunlin_seq, extracted | at most 2 % FS (typical), 5 % (corners) | 0.40 | 0.89 | 4.72 | frames |
| model gain against the transistors, 40 fC settled, model on the extracted core's parameters | at most 2 % | 0.036 | | | model |
| dynamic range on the model, 100 frames (stretch) | at least 61 dB | 59.8 (missed) | | | model |
| failures of the sequencer's bench around the model | none | 0 | | | logic |
| sequencer outputs unknown after reset, Icarus | none | 0 | | | logic |
| route violations, stock OpenROAD flow | none | 0 | | | flow |
| setup and hold slack, 5 % derate, routed | at least 0 ns | | 59.29 and 0.273 | 59.71 and 0.114 | flow |

Rows of the channel's own, in signoff/dunlin.toml, which gate CI like the specification's:

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| overshoot of the 40 fC step, after trim, extracted | at most 5 % | 0.05 | 0 | 0.15 | trim |
| de-boost slew rate over the largest dOUT/dt of a linear 40 fC step | at least 3 | 4.19 | 3.35 | 4.75 | trim |
| 20 fC step after 400 fC against a clean frame's, extracted | at most 1 % FS | 0.29 | 0.43 | 0.23 | overload |
| supply current with PD high, extracted | at most 1 uA at typical | 0.70 | 0.31 (printed) | 7.61 (printed) | powerdown |
| supply current within 5 % after PD falls, extracted | at most 20 us | 4.8 | 8.0 | 2.5 | powerdown |
| start-up on a 100 us VDDA ramp, after the ramp, extracted | at most 20 us | 0 | 0 | 4.7 | ramp |
| frames after PD in the middle of a sweep, extracted | at most 2 % FS (typical), 5 % (corners) | 0.40 | 0.89 | 0.98 | pdsweep |

The trim bench also prints the slew rate (6.7, 3.2 and 11.7 V/us) and the residue at 0.5 us (8.2,
21.9 and 1.2 %, the chain's own rise) beside the overshoot row. The power-down current at slow
and fast is printed by a stretch row, since the limit binds at typical; at fast it is the leakage
of the wide devices at 85 C.

In the same run each drawn block passes DRC, LVS and its own rows in its analog configuration
(pm_csa with csa_ota alone extracted: 69.6 to 77.7 deg; gain with zp_network alone extracted:
9.19 to 10.59 mV/fC; the eight-code sweep with reset_switch alone extracted: 1.5 to 3.0 % FS
against 5 %, since the schematic zp_network there has none of the drawn block's wiring on IN, for
which its ratios are centred), and all five planted faults are caught: the floating test-plate
unit by test_gain, the crossed interleave in zp_network's script by LVS, the signal strobe one
cycle early in dunlin_seq and the swapped PLATE0 and PLATE2 wiring of the test array (which swaps
the model's test capacitances of bits 0 and 2) by the logic bench, and the bias block's start-up
injector left closed in power-down by pd_current.

| drawn block | area (signoff figure CELL.area_um2) | notes (title) |
|---|---|---|
| csa_ota | 24,628 um2 | csa_ota layout |
| zp_network | 17,850 um2 | zp_network layout |
| reset_switch | 12,232 um2 | Reset switch layout |
| dunlin_seq, routed core (flow) | 10,680 um2, 173 cells | |

doc/pictures/ holds a picture of each block, drawn from its GDS by layout/picture.py
(`make pictures`; the PNGs are generated and committed). The datasheet's plots in doc/plots, the
40 fC step response among them, are drawn by doc/plots.py from that CI run's folder (generated,
committed).

signoff/pending lists the four blocks and the top cell that are not drawn yet. The crossing ff,
1.32 V, 85 C with wcs passives left it in this revision: seeded from the channel's own power-up,
the stability bench measures 77.8 deg for csa_ota and 89.5 deg for deboost_ota there (design
notes, Crossings). Both stretch rows are missed. The fast corner keeps little margin on the test
steps and the sweep (design notes, Large-signal settling).

The noise and stability benches are command benches (benches/noise.py, benches/stability.py) that
seed their operating points with every node of the core's own power-up from zero, because Newton's
path to the operating point is fragile at hot, fast corners (design notes, Open findings).

Time of each run within that CI run, with up to 8 runs at once on 8 cores:

| bench | seconds per run |
|---|---|
| gain | 25 to 26 |
| stability | 31 to 42 |
| power | 14 |
| headroom | 34 |
| startup | 10 |
| ramp | 35 to 36 |
| powerdown | 16 to 18 |
| overload | 32 to 33 |
| trim | 147 to 154 |
| test | 68 to 70 |
| noise | 75 to 76 |
| frames | 217 to 223 |
| pdsweep | 159 to 164 |
| match, 10 samples | 67 to 71 each |
| model | 131 |
| logic | 48 |
| flow | 47 |

The channel's spec check took 460 s and its fault run 144 s; the whole CI run took about 14
minutes.

## Ports

| port | direction | description |
|---|---|---|
| IN | analog in | detector bump; rests at VREF1 (about 0.28 V) |
| OUT | analog out | about 0.65 V at rest, falls 10 mV/fC, drives 2 pF |
| VDDA, VSSA | supply | 1.08 to 1.32 V |
| RST | digital in | reset, high for 1 us at the start of each frame (from dunlin_seq) |
| PLATE[2:0] | digital in | test plates to TESTL, bit k drives 2^k Cu (from dunlin_seq) |
| TESTH | analog in | high test level, 0.70 V within 50 mV, from the tester |
| TESTL | analog in | low test level, 0.30 V within 50 mV, from the tester |
| TRIM[2:0] | digital in | static Rz trim code, 4 nominal |
| PD | digital in, VDDA domain | power-down, high is off: the bias block and every branch it feeds stop, and csa_ota's filter bypass is armed again |

TESTH and TESTL must stay driven in normal mode too, because they supply the plate drivers.
TESTH - TESTL must not exceed 0.40 V, so that code 7 stays within full scale; a wider step fails
the test-mode gain at the fast corner.

The sequencer dunlin_seq (rtl/dunlin_seq.sv) takes CLK (10 MHz), RST_N, TEST_EN, RST_IN and PD, and
drives RST, PLATE, SAMPLE and BUSY. In test mode each frame has reset in cycles 0 to 9, a baseline
SAMPLE at 25, injection at 30 and the signal SAMPLE at 50. While PD is high, and for 201 to 202
cycles after it falls, RST is high and PLATE, SAMPLE and BUSY are low; a sweep that PD interrupts is
abandoned, and a TEST_EN still high then opens a new one. PD must stay high for at least two clock
cycles. After power-up, release RST_N at least four clock cycles before PD falls, so that the 20 us
hold covers the bias start-up, or keep TEST_EN low until 20 us after the supplies are up. A sweep
opened during start-up reads its first frame wrong.

## Using it

The project needs these tools on PATH: xschem, ngspice 45 with its shared library and the XSPICE
d_cosim model, Icarus Verilog, Magic, KLayout (its Python module too), OpenROAD with Yosys and
OpenROAD-flow-scripts (FLOW_HOME, default /opt/orfs/flow), Python 3.11, and `signoff`, the sign-off command of this workplace,
which judges every bench against the locked limits. Only a run whose last line is SIGNOFF PASS is
signed off. The kit is found under PDK_ROOT (ihp-sg13g2).

On a fresh machine, two commands do all the set-up and run the work:

    make deps channel     # the whole channel with the sequencer at typical (frames bench)
    make deps test        # the unit tests of the measurement code

Other targets:

| target | does |
|---|---|
| `make sch` | netlists the xschem leaf cells into build/sch |
| `make rtl` | compiles dunlin_seq for d_cosim into build/rtl |
| `make gds` | draws csa_ota, zp_network and reset_switch from their Magic scripts into build/gds |
| `make layout` | draws the core and runs the kit's DRC on each block |
| `make pex` | runs LVS and writes the extracted netlists (capacitance only) into build/extracted; csa_ota's with its transistor fingers merged (layout/merge_fingers.py), which is the one simulated |
| `make pictures` | draws doc/pictures/BLOCK.png of each drawn block from its GDS (generated, committed) |
| `make bench B=gain CORNER=slow` | one bench at one corner (corners typical, slow, fast) |
| `make model CORNER=slow` | the model bench at one corner: the model's parameters from the block benches, the model run and its gain against the transistors |
| `make logic` | the sequencer's self-checking bench around the model and its reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, routed and timed at the slow and fast corners, into build/flow |
| `make long` | the model bench at every corner, then the model's INL over 64 amplitudes and its noise over 1,000 frames, into doc/model_long.md (generated, committed, failures too) |
| `make plots` | the datasheet's plots in doc/plots from the last `make signoff` run (generated, committed) |
| `make signoff` | the whole sign-off run |

CI runs `.ci/run`: it installs what it uses, builds the netlists, the sequencer and the drawn
core and its extracted netlists, runs `make test`, runs `signoff run` on every configuration in signoff/, and prints signoff/pending,
the list of what is not met or not built yet.

## Where things are

| folder | contents |
|---|---|
| xschem/ | the six leaf cells: csa_ota, zp_network, reset_switch, deboost_ota, bias, test_array |
| layout/ | one Magic script per drawn block, the rhigh layer fix-up, the finger merge of csa_ota's extracted netlist and the picture script |
| spice/ | the top level, dunlin_channel and dunlin_core |
| rtl/ | the sequencer |
| model/ | the real-number SystemVerilog model of the channel, its frame bench and the long records |
| tb/ | the sequencer's self-checking bench and reset test |
| flow/ | the OpenROAD flow script, its design configuration and the sequencer's SDC |
| benches/ | ngspice decks and the command benches, with their shared harness |
| dunlin/ | measurement code behind the benches |
| tests/ | unit tests; inputs written here are in tests/cases, planted faults in tests/faults |
| signoff/ | the channel configuration, one analog configuration per drawn block, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review, the layout notes of each drawn block, the model's long records, the plots and the layout pictures |
