# zp_network layout

The zero-pole network is drawn by `layout/zp_network.tcl` as one Magic script. A single row of
140 rhigh units runs along the bottom of the block, the trim switches and their inverters sit under
the centre of that row, and a 14 x 14 array of MIM units stands above the right part of the row.
The block is 17,850 um2 (`signoff run signoff/zp_network.toml`, figure zp_network.area_um2).
Every device comes from the kit's Magic generators, and the wiring is painted in the script.

## Resistor row

The row holds the 136 units of the schematic and two dummies at each end, at the generator's
minimum pitch of 0.98 um. It is mirror-symmetric about its centre, which falls between two units,
so every string (Rz, its three trim segments, R1, Rp and both shunts) has its centroid exactly on
the centre. The outer 55 places of each half interleave Rz, Rp and R1 in adjacent pairs, and the
13 places next to the centre hold the trim segments and the shunts. The pattern is written out in
the script. Rp's string ends on the top side of the row, so OUT has a track there too.

- Series links alternate between the channel above the row and the one below it. Two neighbouring
  units of one string are strapped on Metal1 at their heads, and any other link runs on the
  string's own Metal2 track through Metal1 risers.
- Each end net has its own track. NZ2 goes round the left end of the row on Metal3, VZ, OUT and MID
  rise at the right end, and VG rises to the capacitor array through a via stack under its column 1.
- The dummies have both heads on VSSA, next to a substrate tap at each end of the row.

## Capacitor array

The 12 x 12 core holds the 112 capacitor units and 32 inner dummies, inside a ring of 52 dummies.
C1 has 28 units since the second cut of the signal path, and the 32 places it gave up are dummies
on VSSA in the middle of the three outer rows at each end. The map is point-symmetric about the
centre, so every capacitor has its centroid there.

```
1p1DDDDDDp1p      row 11
p1pDDDDDD1pp
p1ppDDDD1pp1
1pp1pp1pp1pp
pp1pppp1ppZZ
FZFZFZFFZFZF
FZFZFFZFZFZF
ZZpp1pppp1pp
pp1pp1pp1pp1
1pp1DDDDpp1p
pp1DDDDDDp1p
p1pDDDDDD1p1      row 0
```

F is Cf, Z Cz, 1 C1, p Cp and D an inner dummy. Cf and Cz (top plate MID) are interleaved in rows
5 and 6 and the ends of rows 4 and 7. C1 and Cp (top plate VG) lie round them, and rows 3 and 8
are whole, so that VG crosses from column 1 to column 10 there.

- Top plates are joined by TopMetal1 strips along each run of one net in a row. TopMetal2 columns
  join the strips, MID over columns 0 and 11 and VG over columns 1 and 10.
- Bottom plates drop through Via4 in the plate margin to Metal4 channels between the rows, one net
  per channel (OUT, VZ, OUT, VZ, OUT, VZ, IN, VZ and so on from the bottom). VZ and OUT channels end
  on Metal3 trunks at the right of the array.
- The ring dummies' bottom plates form one VSSA band. Their top plates are joined by a TopMetal1
  ring, which drops to the band through TopVia1 at the left.

Keeping IN apart took three measures. IN runs on Metal3 under a VSSA Metal4 strip, rows 5 and 6 are
fenced by a VSSA Metal5 ladder (channels 5 and 7, a rung between every pair of columns and a short
piece of channel 6 over columns 5 and 6, where a Cf unit faces a Cz unit), and the VZ tracks beside
the Cf rows run under the plate margin of the far row. Without them IN to VZ was 10.7 fF.

## Trim switches

The transmission gates form the chain NZ2, MT2, NZ1, MT1, NZ0, MT0, VZ, with the nMOS row above the
pMOS row and Metal1 straps across the shared nodes. The four nodes drop on Metal3 from the row's
bottom tracks. The inverters for bits 0 to 2 stand to the right. TRIMkB runs above the nMOS row and
TRIMk below the pMOS row, and the gate further left takes the line further out, so that no stub
crosses a line. A substrate tap and an n-well tap sit at the left of the switches, within 15 um of
every device.

## Ports

| port | layer | place |
|---|---|---|
| IN | Metal3 | left of the array, channel 6 |
| MID | Metal3 | riser at the right of the array |
| VZ, OUT | Metal3 | trunks at the right of the array |
| VG | Metal2 | top track at the left of the row |
| SH1, SH2 | Metal2 | bottom tracks at the centre of the row |
| TRIM0 to TRIM2 | Metal2 | gate lines under the pMOS row |
| VDDA, VSSA | Metal2 | supply lines under the row |

## Extraction

`signoff extract signoff/zp_network.toml zp_network` writes `build/extracted/zp_network.spice`.
Its wiring capacitance is 596.8 fF in all (zp_network.wiring_fF of the sign-off run). The pairs
that matter, summed from that netlist:

| pair | fF | remark |
|---|---|---|
| IN to MID | 5.2 | adds to Cf; 3.7 fF of it is the MIM artefact below |
| IN to VZ | 1.5 | adds to Cf |
| IN to OUT | 0.01 | |
| IN to VSSA | 36.6 | mostly the shields |
| MID to VSSA | 12.6 | |
| MID to VG | 9.4 | TopMetal1 strips of rows 4 to 7 |
| MID to VZ | 7.7 | adds to Cz; 3.7 fF artefact |
| VZ to VSSA | 75 | |
| VZ to OUT | 67 | neighbouring C1 and Cp plates, tracks and trunks |
| OUT to VSSA | 54 | |
| Rz internal nodes | 37 | 57 nodes, 0.65 fF each on average |

## Results

The first layout lost about 3.5 % of gain, nearly all of it the 6.7 fF that IN gains to MID and VZ,
and read 9.75 mV/fC at typical. The schematic then took Rp = 34 r, Rz = 60 + 8 r and C1 = 60 Cu
(design notes), and the row and the array above are drawn for it. The figures of the drawn block
are those of the sign-off run in the README. The extraction table above is from the first layout.

## Findings

- **Magic counts TopMetal1 over each MIM unit as coupling to its bottom plate.** One cap_cmim unit
  from the generator, extracted alone by Magic (`extract all`, `ext2spice cthresh 0`), shows
  0.265 fF between its plates beside the device, 1.9 % of the unit. The TopMetal1 lies over the
  unit's own top plate, so this is counted twice. Every unit gets the same share, so the ratios
  hold, but Cf reads 1.9 % high and the gain about 1.8 % low.
- **The rhigh bodies are floating nodes in the extracted netlist.** Magic keeps each unit's body as
  a node held only by capacitance (one per unit), which signoff ties to ground through 1e15 Ohm.
  Below ngspice's default pivot tolerance of 1e-13 that reads as a singular matrix. At the fast
  corner the operating point then fell back to source stepping and the gain bench took about 17
  minutes. With `pivtol=1e-20` in the configuration's spice options it took 24 s at fast and 20 s
  at typical, with the same figures. The configurations now set 1e12 Ohm per node with the
  default pivot tolerance instead (design notes).
- **The drawn units are 3.04 um and 5.93 um.** Centred on the 5 nm grid, the generators cannot draw
  the schematic's 3.035 um MIM side or 5.925 um rhigh length. LVS accepts them (within 1 %), and the
  extracted netlist carries the drawn sizes, 0.3 % more area per MIM unit.
- **VZ and OUT carry far more wiring than the old estimates of 10 fF.** The stability and settling
  rows of the channel now run on the extracted block.

## Open

- No run simulates a gradient, so the common-centroid placement holds by construction only.
- Signoff does not check antennas or density here.
- The space above the left half of the row is empty, so the block could be made smaller.
