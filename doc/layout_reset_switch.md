# Reset switch layout

The reset switch is drawn by layout/reset_switch.tcl, one Magic script that places the kit's
generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim) and draws every wire with paint and box commands.
The cell is 109.8 x 111.4 um. The two 6 pF holds take the upper three quarters as two arrays of 2 x 3
units of 25.8 um, hold 1 (VREF1) on the left and hold 2 (VREF2) on the right. CVL sits in the lower
left corner, and the transistors fill a band of about 30 x 25 um beside it, under hold 1.

## Transistor band

The band has four rows, from the bottom edge up:

- the switch row: MS1C, the S1 stack, the S2 stack and the shunt pair MS3/MS4
- the nMOS row of the bias and gate drivers, with a pSD tie rail (VSSA) below it
- the pMOS row in one NWell, with its nSD tie rail (VDDA) above it
- the hold switches MS5 and MS6 and the replica MG5N, with a second pSD tie rail above them

Each driver's nMOS and pMOS share one x position, so the gate is a straight Metal1 line between
the rows and the drain a straight Metal2 line. Gate inputs and the longer nets run on Metal3
tracks between the rows. Metal4 carries VREF1T from MS1C up to the hold switch row and RSTGB
across the switch row.

S1 is one diffusion of five 2 um fingers in the order VZ B X1 A IN D IN A X1 B VZ, where A and B
are its two halves and D is the dummy MS1D. S2 is VZ S MID D MID S VZ with 0.5 um fingers. So each
dummy lies on the gate line of its own switch, in the same row and orientation, and shares both
IN (or MID) columns with it. IN and MID leave their stacks downwards on Metal1, straight to the
bottom edge, while every gate line leaves upwards. The gate contacts of both stacks are on the top
side only. X1 is joined on Metal2 inside the S1 stack, and the two VZ columns of each stack on
Metal3.

## Holds and CVL

Each hold's top plates are joined on TopMetal1 and come down through TopVia1 onto a Metal5 island
just below the array, then by a via stack to the Metal2 drain of its hold switch. The bottom plates
are joined on Metal5 and tied to the upper VSSA rail. CVL's top plate reaches the VL track the same
way, and its bottom plate ties to the lower VSSA rail.

## Ports

| port | layer | place |
|---|---|---|
| VDDA | Metal1 | nSD tie rail, left end |
| VSSA | Metal1 | lower pSD tie rail, left end |
| RST | Metal1 | right end of the driver band |
| IBIAS | Metal1 | bias gate bar, left end |
| VL | Metal3 | VL track at CVL |
| IN, MID | Metal1 | bottom edge, under S1 and S2 |
| VZ | Metal3 | bottom edge, between S1 and S2 |
| VG, SH1, SH2 | Metal1 | bottom edge, under MS3/MS4 |
| VREF1T | Metal1 | bottom edge, under MS1C |
| VREF2T | Metal2 | right of MS6 |
| VREF1, VREF2 | Metal2 | drains of MS5 and MS6 |

## Schematic changes

The estimated wire loads CW1 to CW8 are gone from xschem/reset_switch.sch, since extraction now
gives the wiring. The stacks need equal finger widths, so the schematic draws MS1A and MS1B as
w=4u ng=2 and MS2 as w=1u ng=2. The widths are unchanged. Every other device is as before.

## Results

| figure | value | command |
|---|---|---|
| area | 12232 um2 | `signoff run signoff/reset_switch.toml` |
| wiring capacitance | 104.6 fF | same run (reset_switch.wiring_fF) |
| DRC, LVS | pass, match | same run |
| eight-code sweep, worst error | 0.810 (typical), 0.548 (slow), 0.639 (fast) % FS, limit 5 | same run, SIGNOFF PASS |
| conversion gain before trim | 10.10 (typical), 9.22 (slow), 11.12 (fast) mV/fC | `signoff sim signoff/reset_switch.toml gain --corner C`, with a gain bench entry added for the run only |
| pedestal at OUT across the end of reset | -0.35 mV extracted, -3.83 mV schematic, typical | gain bench, `--schematic` for the second |

The whole run was made on commit bec0ddb. Mismatch was not simulated in it, and DRC ran without the
density and antenna rules, as signoff notes. The channel's configuration signoff/dunlin.toml was
not run.

Wiring capacitance per net, summed from build/extracted/reset_switch.spice (written by
`signoff extract signoff/reset_switch.toml reset_switch`), against the estimates that were dropped:

| net | extracted fF | former estimate fF |
|---|---|---|
| IN | 0.91 | 3 |
| IN to VZ | 0.05 | |
| X1 | 2.2 | 2 |
| RSTG | 5.7 | 10 |
| RSTGB | 8.0 | 5 |
| RSTF | 7.5 | 10 |
| VL | 9.0 | 5 |
| VREF1, VREF2 | 30 each | 5 each |

The holds carry about 25 fF of plate edge to VSSA each, and 4.9 fF couples VREF1 to VREF2 across
the gap between the arrays. Both are small beside the 6 pF holds.

## Problems met

- The first LVS found the hold bottom plates open. The cap_cmim array generator joins its rows with
  Metal5 and TopMetal1 tabs that stand 0.3 um out of the array, and the plates themselves start
  0.3 um inside it, so the VSSA tab stopped short. It now runs into the plate.
- The generator centres an nx x ny array on the box, where a single device has its corner on the
  box. The first arrays landed half outside the cell and shorted VL and both holds to VSSA through
  misplaced plates. Each array is now moved onto its corner after it is drawn.
- With `viagate 0`, a gate contact is 0.26 x 0.16 um of Metal1, below the 0.09 um2 of M1.d, and a
  stack's intermediate via pad is below the 0.144 um2 of M2.d. Unused gate contacts are avoided by
  contacting each row on one side only, and every inner pad of a stack is 0.24 x 0.6 um.
- Wires drawn with square end extensions reached past their gate contacts to within 0.16 um of the
  source and drain Metal1 (M1.b, 49 places). Wires now end exactly at their end points, and L
  corners are closed by hand, because two 0.24 um wires meeting at a point left an M2.a error.
- Metal3 via pads of one track came within 0.18 um of the next track (M3.b). The top pad of a stack
  now only encloses its cut, and the tracks are 0.6 um apart.
- The tie diffusion stopped level with its last contact (Cnt.c, Cnt.g2). The nSD and pSD now run
  0.1 um past the contact at each end.

## Tool notes

- Two `signoff sim` runs of the same bench collide on their output folder ("another run is using
  ..."). The second needs `--out`.
- `signoff run` needs build/rtl/dunlin_seq.vvp for the frames bench, so `make rtl` comes first.

## Open items

- The band beside CVL leaves about 50 x 27 um empty at the lower right. Putting the drivers under
  a hold, or CVL and the drivers in a fifth column of units, would shrink the cell.
- The cell has no LEF and no pins on its boundary yet. The ports sit where their nets are, not on a
  track grid.
- Handled since in the channel's files: signoff/dunlin.toml now has reset_switch's layout key, so
  every bench simulates it as extracted, signoff/pending no longer lists it, and the README's
  results are those of the drawn core.
