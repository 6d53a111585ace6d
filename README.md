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

All figures below come from the CI run of commit 3991975 (`.ci/run` in a fresh clone with an empty
HOME, which runs `signoff run` on signoff/dunlin.toml and on the three analog configurations; all
four end in SIGNOFF PASS). csa_ota, zp_network and reset_switch are drawn and simulated
**extracted** (Magic, capacitance only; csa_ota with its fingers merged, `make pex`); deboost_ota,
bias, test_array and the reset buffer are schematics. signoff labels each row "met on the
schematic" because those four have no layout; every transistor figure in this table is from the
extracted core. The ENC is a .noise estimate of the integrating state and holds no sampled kT/C
terms. doc/datasheet.md has the same figures with the model's and the crossings'.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| conversion gain, trim code 4, extracted | 8.5 to 11.5 mV/fC | 10.05 | 9.20 | 11.03 | gain |
| INL, eight amplitudes, extracted | at most 1 % FS | 0.105 | 0.101 | 0.111 | trim |
| settling 2 us after 40 fC, after trim, extracted | at most 1 % | 0.008 | 0.091 | 0.004 | trim |
| settling with mismatch, 10 samples, extracted | at most 1 % | 0.093 worst | | | match |
| ENC, 1 kHz to 10 MHz, extracted | at most 350 e- at slow, 85 C | 259.6 (stretch 200, missed) | 263.5 at 85 C | | noise |
| test-mode gain error, extracted | at most 5 % | 0.62 | 0.86 | 0.23 | test |
| test-mode gain with mismatch, 10 samples, extracted | at most 5 % | 1.49 worst | | | match |
| csa_ota phase margin, smaller of integrating and reset, extracted | at least 55 deg | 72.7 | 76.8 | 68.4 | stability |
| deboost_ota phase margin, smaller of both states, extracted core | at least 55 deg | 77.9 | 84.4 | 68.3 | stability |
| start-up from zero, extracted | at most 20 us | 4.2 | 7.2 | 2.1 | startup |
| VZ linear swing at 1.08 V, -20 C, extracted | at least 450 mV | | 650 | | headroom |
| analog power over a frame, extracted | at most 600 uW | 407 | | | power |
| eight-code sweep by dunlin_seq, extracted | at most 2 % FS (typical), 5 % (corners) | 0.57 | 0.95 | 0.57 | frames |
| model gain against the transistors, 40 fC settled, model on the extracted core's parameters | at most 2 % | 0.035 | | | model |
| dynamic range on the model, 100 frames (stretch) | at least 61 dB | 57.8 (missed) | | | model |
| failures of the sequencer's bench around the model | none | 0 | | | logic |
| sequencer outputs unknown after reset, Icarus | none | 0 | | | logic |
| route violations, stock OpenROAD flow | none | 0 | | | flow |
| setup and hold slack, 5 % derate, routed | at least 0 ns | | 79.06 and 0.293 | 79.61 and 0.124 | flow |

In the same run each drawn block passes DRC, LVS and its own rows in its analog configuration
(pm_csa with csa_ota alone extracted: 68.7 to 77.2 deg; gain with zp_network alone extracted:
9.20 to 11.03 mV/fC; the eight-code sweep with reset_switch alone extracted: 2.7 to 3.8 % FS
against 5 %, since the schematic zp_network there has none of the drawn block's wiring on IN, for
which its ratios are now centred), and all four planted faults are caught: the floating
test-plate unit by test_gain, the crossed interleave in zp_network's script by LVS, and both the
signal strobe one cycle early in dunlin_seq and the swapped PLATE0 and PLATE2 wiring of the test
array (which swaps the model's test capacitances of bits 0 and 2) by the logic bench.

| drawn block | area (signoff figure CELL.area_um2) | notes (title) |
|---|---|---|
| csa_ota | 23,490 um2 | csa_ota layout |
| zp_network | 17,850 um2 | zp_network layout |
| reset_switch | 12,232 um2 | Reset switch layout |
| dunlin_seq, routed core (flow) | 10,680 um2, 117 cells | |

doc/pictures/ holds a picture of each block, drawn from its GDS by layout/picture.py
(`make pictures`; the PNGs are generated and committed). The datasheet's plots in doc/plots are
drawn by doc/plots.py from that CI run's folder (generated, committed).

signoff/pending lists one item: the crossing ff, 1.32 V, 85 C with wcs passives, where the
stability bench finds no operating point after four recorded attempts. The operating point at
the fast corner is fragile in ngspice (design notes, Open findings), and in the match bench one of
the ten samples reaches its first operating point through the transient fallback. Both stretch
rows are missed.

Time of each run within that CI run, with up to 8 runs at once on 8 cores:

| bench | seconds per run |
|---|---|
| gain | 34 to 38 |
| stability | 14 to 19 |
| power | 18 |
| headroom | 44 |
| startup | 12 to 13 |
| trim | 169 to 183 |
| test | 89 to 112 |
| noise | 97 to 117 |
| frames | 268 to 271 |
| match, 10 samples | 101 to 132 each |
| model | 152 |
| logic | 54 |
| flow | 64 |

The channel's spec check took 566 s and its fault run 183 s; the whole CI run took 961 s.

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

TESTH and TESTL must stay driven in normal mode too, because they supply the plate drivers. The
sequencer dunlin_seq (rtl/dunlin_seq.sv) takes CLK (10 MHz), RST_N, TEST_EN and RST_IN, and drives
RST, PLATE, SAMPLE and BUSY. In test mode each frame has reset in cycles 0 to 9, a baseline SAMPLE
at 25, injection at 30 and the signal SAMPLE at 50.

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
