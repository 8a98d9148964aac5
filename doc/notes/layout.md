# Layout notes: lirmac_comp and lirmac_trim

Both cells are drawn by one Magic Tcl script each (`layout/lirmac_comp.tcl`,
`layout/lirmac_trim.tcl`), which paints Magic's device layers and the wires of the cell and writes
`build/layout/CELL.gds`. Neither uses the kit's generators: the cap_cmim generator refuses sides
under 2 um, and the trim needs columns of separate unit islands under one gate. `make plots`
draws the pictures below from the built GDS. Every figure here is from
`signoff run signoff/lirmac_core.toml` or `signoff sim` on the extracted netlists (Magic,
capacitance only), unless it says otherwise.

| cell | size | DRC | LVS | wiring |
|---|---|---|---|---|
| lirmac_comp | 17.80 x 48.24 um, 858.7 um2 | no violation | 29 devices and 9 ports match | 86.7 fF |
| lirmac_trim | 49.55 x 11.63 um, 576.3 um2 | no violation | 36 devices and 12 ports match | 110.9 fF |

## lirmac_comp

![lirmac_comp](../lirmac_comp_layout.png)

- The input pair is a cross-quad: two rows of four 3/0.5 um fingers, M1 left and M2 right in one
  row and the reverse in the other, with dummy poly just beyond each row end on field oxide.
- DIP and DIN cross once in the channel between the rows and leave as mirror images. INP and INN
  cross once with equal Metal3 lengths.
- The neutralisers sit beside their Di nodes, mirrored, with their gates on the pair's gate track.
  The compensation MIMs are mirrored over the clock copy, top plates on TopMetal1; the small pair
  takes CLKC from its vertical.
- The latch's pairs M10/M15, M11/M16 and M12/M17 are cross-quads like the input pair. Row a
  holds half of M10, M11 and M12 left of the axis and half of M15, M16 and M17 right of it, and
  row b holds the other halves the other way round. The pMOS rows are PA (row a, with M13 and M9)
  and PB under it. The nMOS rows are NA (row a, with M6) and NB over it, and each half of M12 and
  M17 is one 2 um finger on an island of its own. The precharge switches, the Di' inverters and
  the reset pMOS stay mirrored in row a. The table gives the finger order, left to right, with |
  for the cell's axis.

| pair | fingers | row a | row b | centroids apart |
|---|---|---|---|---|
| M1/M2 | 4 x 3/0.5 um each | M2 M2 \| M1 M1 | M1 M1 \| M2 M2 | 0 |
| M12/M17 | 2 x 2/0.13 um | M12 \| M17 | M17 \| M12 | 0 |
| M11/M16 | 2 x 1/0.13 um | M11 \| M16 | M16 \| M11 | 0 |
| M10/M15 | 2 x 0.5/0.13 um | M10 \| M15 | M15 \| M10 | 0 |
| M13/M18, M9/M14 | 1 x 0.5/0.13 um | M13 M9 M10 \| M15 M14 M18 | | 3.45, 2.43 um |
| M3/M4, M5/M7 | 1 and 4 x 1/0.13 um | M3 M5 M5 M5 M5 \| M7 M7 M7 M7 M4 | | 10.35, 7.80 um |
| M6/M8 | 1 x 0.3/0.13 um | M6 M12 M11 \| M16 M17 M8 | | 9.33 um |
| MXN/MXP | 10 x 1/0.13 um | MXN \| MXP | | 6.20 um |

- `make layout` computes each pair's centroids from the fingers it draws and writes their distance
  to `build/layout/lirmac_comp.log`. The last column is taken from there.
- Each output rises in Metal3 from PB's drain through the crossing below PA to the gate channel,
  steps there into the gap between the M12 and M11 islands and goes on up to NB's drain. The
  outputs, DIPB and DINB cross the latch's channel on Metal2 in the order OUTN, DINB, a free
  track, DIPB, OUTP, so each net has the same neighbours as its partner. Below PA the two output
  crossings are a track apart. The SW nodes cross at the foot of the latch's channel, and M13's
  and M18's drains reach them in Metal3 half a pitch outside the rows.
- With 0.3/0.13 um trim units and a 0.5 um tail, the cross-quad latch gave an extracted delay of
  1.931 / 1.689 ns at ss, 1.0 V, -40 / 125 C, against 1.916 / 1.673 ns with the mirrored latch.
  Design note Y5 gives the cause. With the 0.15/0.3 um trim units and the tail M0 at 0.55 um the
  delay is 1.796 / 1.587 ns, and the kickback
  (`signoff sim signoff/lirmac.toml kickback --corner ff`) is 1.358 / 1.110 mV.
- Substrate ties run across the cell at y = 12.05 um and at the top, n-well ties in both wells.
- Ports are on Metal3 (DIP/DIN at x = -+6.0 um, INP/INN at -+7.0 um, OUTP/OUTN on their risers
  at -+0.96 um). The inner nets TAIL, DIPB, DINB, SWP, SWN, CKS and CKSB are labelled, so the
  extracted netlist keeps their names.
- Extracted wiring: DIP and DIN 7.5 and 7.6 fF, DIPB and DINB 5.7 and 5.8, OUTP and OUTN 6.3
  each, SWN and SWP 5.1 and 4.8, TAIL 8.3, INP and INN 13.9 and 13.8 fF.

## lirmac_trim

![lirmac_trim](../lirmac_trim_layout.png)

- Each unit is a 0.15/0.3 um finger on its own island, up to four islands under one vertical gate.
  A 0.15 um channel holds no contact, so each island is a dogbone whose ends widen to 0.3 um
  square landings 0.07 um from the gate. Each unit puts 0.20 um2 of diffusion on its X node, as
  the 0.3/0.13 um unit did. The gate is 0.3 um wide over the islands and 0.13 um wide from the end
  caps to its contact. Columns are 1.25 um apart, the least that keeps 0.21 um between landings.
  A column's source-drain straps are joined by a Metal2 bar over its last island, where the
  riser starts.
- Twelve column pairs, each a DIP column beside a DIN column, in the bit order
  4 3 4 2 1 0 d 1 2 4 3 4, are point-symmetric, so each bit's DIP units alternate with its DIN
  units. The pedestal and its dummy are the mirrored pair at the centre, and a dummy column ends
  each row.
- DIP and DIN are one Metal1 bus each, 0.16 um wide, one above and one below the array. Each runs
  27.8 um from its first gate contact to its last, so the two buses are equally long and each is
  the image of the other about the array centre. Each column's source and drain leave on the far
  side, so DIP is crossed only by XN risers and DIN only by XP risers, eleven each.
- A full-width ptap strip under VSS keeps every N+ area within about 7 um of a tie.
- Extracted wiring: DIP 6.13 fF and DIN 6.15 fF, of which 0.43 fF lies between them, against
  4.87 and 4.90 fF with the 0.3/0.13 um units. Design note Y8 gives the cause.
- The delay bench prints the trip point at codes 0, 15 and 31 on the extracted comparator and
  trim. The ss rows are from `signoff run signoff/lirmac_core.toml`, the tt row from
  `signoff sim signoff/lirmac_core.toml delay --corner tt --at vdd=1.2 --at temp=27`.

| corner | code 0 | code 15 | code 31 | mean step |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | -16.16 mV | -0.93 mV | +15.39 mV | 1.02 mV |
| ss, 1.0 V, -40 C | -7.82 mV | -0.50 mV | +7.32 mV | 0.49 mV |
| ss, 1.0 V, 125 C | -13.97 mV | -0.88 mV | +13.14 mV | 0.87 mV |

The same tt run with the trim's schematic beside the extracted comparator, in a configuration
made for the comparison and not kept, gave -19.46 and +18.70 mV, a step of 1.23 mV. The drawn
trim keeps 83 % of that step (design note Y3).

## Distance to substrate ties (LU.b)

The kit's deck checks LU.b only by asking that each N+ area in the p-well touch the zone within
20 um of a tie, so a long N+ area tied at one end passes it. We measure the rule as written with
`layout/lub.py`, which derives the N+ areas outside an n-well and the substrate ties as the kit's
KLayout deck does and finds the largest distance from any point of N+, inside points included, to
the nearest tie. Each printed figure bounds the exact Euclidean distance from above, by at most
0.01 um. The bench `lub` in `signoff/lirmac_core.toml` runs it on both drawn cells and the row lub
holds them to 20 um. `tests/test_lub.py` checks the script on small layouts that it writes itself.

| cell | largest distance | worst point |
|---|---|---|
| lirmac_comp | 14.673 um | near (-5.80, 27.02) um, midway between the tie row at y = 12.05 um and the top one |
| lirmac_trim | 6.437 um | near (2.48, 6.83) um |

Both figures are measured on the drawn GDS, in `signoff run signoff/lirmac_core.toml` of commit
46ecf25.
