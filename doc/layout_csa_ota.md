# csa_ota layout

The block is drawn by layout/csa_ota.tcl with the kit's Magic generators and plain wiring. It is a
177.8 x 138.5 um rectangle. The transistors fill the left 76 um and the MIM units and filter strings
the rest.

## Floorplan

- The input pair sits along the bottom edge. M2 (INN, 20 fingers) is placed between the two
  16-finger halves of M1 (INP) in one n-well on TAIL, with a two-finger dummy at each end. The
  dummies have every terminal on TAIL.
- INN leaves M2's gate strap straight down on Metal1 to the bottom edge, so the net stays a few um
  long. INP leaves along the left edge on Metal2.
- MT is placed above the pair in its own VDDA well. Its drains reach TAIL on Metal3.
- MN1 and MN2 share five rows of 14 fingers on one gate line. The drains alternate FX and FO in
  pairs (ABBA), and every other row starts with the other device. A one-finger VSSA dummy ends
  each row.
- MC1 and MC2, MP3 and MP4 are side by side. MP1 and MP2 share one row of 12 fingers, drains in
  ABBA order on a common source.
- The booster is drawn left of the cascodes, and the bias branch, the start-up switches and the
  timer right of and above them. The bias and filter nets run on Metal3 tracks along the top edge.
- The bias detector (MBD, MDS, MIPD, MIND, MPU, MOD) is a row of its own above the bias tracks,
  nMOS on a substrate strip and pMOS in a well strip over them. DET runs on Metal3 over the row,
  OUT comes up on Metal4 from the output stage, and TM and IBIAS drop to their tracks on Metal4.
- CC (4 x 28.85 um) and CF (4 x 30 um) are two columns next to the transistors. CS, CT, CG and CB
  form a third column. The rhigh strings run under the CC and CF columns, so they see a
  distributed capacitance to the VSSA and VDDA bottom plates, which only adds to their filtering.

The long resistors are straight rhigh segments joined by Metal1 at alternate ends. Each series total
equals the schematic's, so no schematic change was needed.

| Schematic | Layout |
|---|---|
| RF1..RF5 and RS1..RS5, 10 x 308.5 um | one string of 40 x 77.125 um, GT tapped after 20 |
| RG1..RG3, 3 x 309 um | 12 x 77.25 um |
| RK, 242.5 um | 4 x 60.625 um |
| MN1, MN2, 35 fingers each | 5 rows x 14 fingers, shared |

The estimated wire loads CW1..CW15 were removed from xschem/csa_ota.sch. No other device changed.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDDA | Metal4 | top left |
| VSSA | Metal4 | top, x = 75 um |
| INP | Metal2 | left edge, y = 13.9 um |
| INN | Metal1 | bottom edge, x = 38 um |
| OUT | Metal5 | x = 46 um, y = 77 um |
| IBIAS | Metal3 | left end of the IBIAS track |

## Results

From `signoff run signoff/csa_ota.toml` in the CI run of commit b9b6cac (csa_ota extracted, the
other blocks schematic), which ended with `SIGNOFF PASS csa_ota: 5 passed; not applicable: lef,
rebuilt, goals, faults`:

| Figure | Value |
|---|---|
| csa_ota.area_um2 | 24628 |
| csa_ota.wiring_fF | 1949 |
| pm_csa, typical | 73.5 deg |
| pm_csa, slow | 77.7 deg |
| pm_csa, fast | 69.6 deg |

DRC and LVS pass. The schematic gave 76.7 deg at typical (`signoff sim signoff/dunlin.toml stability
--corner typical`). Mismatch was not simulated, and the antenna and density rules were not run.

Wiring capacitance on the sensitive nets, summed from the Cw elements of
build/signoff/csa_ota/netlists/csa_ota.spice:

| Net | Total | Largest parts |
|---|---|---|
| INN | 16.8 fF | 10.6 fF to TAIL, 4.3 fF to FO, 1.1 fF to VSSA |
| INP | 59.4 fF | 41.6 fF to TAIL |
| OUT | 64.8 fF | 31.9 fF to PO |
| FX, FO | 202 fF, 196 fF | the Metal4 risers from the pair to the cascodes |

## Problems met

- A helper proc was named `string`, which shadows the Tcl command that the kit's generators call.
  Every generator call after its definition failed with "wrong # args" and left an empty cell, so
  LVS found no cap_cmim and only RC of the rhigh. It is now `chain`, and `drop` (a Magic command)
  is now `strap`.
- The Metal5 strap from the VDDA rail stopped 0.3 um short of the CF column, because the array's
  cell box includes the top-plate tab below the first unit. The strap now reaches the plate.
- A Metal5 bar along the right side of CF ended 0.1 um from the gap between two units (M5.b). It is
  now one bar from CT to CS.
- With `pivtol=1e-20` alone, the stability bench found a false operating point on the extracted
  block after gmin and source stepping failed (IN at 4.57 V in its op_integrating.txt). In copies
  of the deck the result flipped between right and wrong with edits that carry no DC current, such
  as the junction sizes of a shorted dummy. With `pivrel=1e-2` it was right at all three corners
  in those runs, but a later CI run of signoff/csa_ota.toml lost the slow corner's operating
  point. The configurations now use 1e12 Ohm per node with the default pivot tolerance (design
  notes).

## Findings outside this block's files

- tool: Magic's ext2spice gives the whole diffusion area and perimeter of a net to the first device
  whose source and drain are both on that net. In the extracted csa_ota, one TAIL pair dummy carries
  as=125.9 um2 and ps=843 um, and one VSSA sink dummy as=400 um2 and ps=2.25 mm. The device is
  shorted, so no current flows in it, but editing those sizes was one of the changes that flipped
  the operating point above.
- The `build/gds/%.gds` rule in the Makefile did not fail when the Magic script raised Tcl errors.
  It wrote a GDS with empty generator cells while Magic printed 18 errors. Handled: the rule now
  reads Magic's log and fails on an error.
- In a copy of the typical stability deck, a `.nodeset` of 0.70 V on xdut.xcsa.gt and xdut.xcsa.gs
  alone also gave the right operating point without `pivrel`. Not taken: the operating point was
  made reliable instead by 1e12 Ohm per node with the default pivot tolerance (design notes).
