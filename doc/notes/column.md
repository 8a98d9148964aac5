# Column notes: lirmac_bitcell, lirmac_prech, lirmac_thresh, lirmac_column, inl

All figures below are schematic with estimated wire loads (cparasitic), SUM and
REF loaded by the real lirmac_comp and lirmac_trim as netlisted at the time of
the run (trim at mid code 16, TEST = 0, CLKC strobing each cycle). Runs were
`signoff sim` at the corner named (tt 1.2 V 27 C; ss and sf 1.0 V -40 C; ff and
fs 1.32 V 125 C; VCM 0.7 V), single-threaded, fixed seeds.

## Design in brief

- Bit cell: 6T store (pull-ups 0.15/0.13, pull-downs and access 0.3/0.13) and a
  read stack BP -[RWL]- X -[Q]- VSS of two 0.6/0.13 NMOS; Q only gates the stack.
- Prech, per plate: precharge PMOS 0.5/0.13 (gate PHBB); hold PMOS 0.5/0.13
  (gate RWL[i], on while the row is not selected); half-latch keeper
  PMOS 0.15/0.5 gated by a 0.15/0.15 inverter of BP; strong hold PMOS
  0.5/0.13 whose gate is a NAND of BP and RWL[i] (0.15 um devices, the
  pull-down through a 0.15/6 NMOS), on for a selected plate that stays high,
  about 0.3 to 0.9 ns after RWL (design note K5). VCM switches: transmission
  gates N 4/0.13, P 8/0.13 for SUM and for REF. REF replica: 16 Cu on VDD
  (each behind a 0.5/0.13 PMOS, with dummies of the strong hold's three
  plate-side devices),
  15 Cu (each behind two 0.6/0.13 NMOS in series) + half unit (behind
  0.15/0.13 NMOS) on VSS, 15 fF dummy of SUM's wire.
- Thresh: 1, 2, 4, 8 Cu and a 2.53 um half unit (10.0 fF by total
  capacitance), each group's plates driven by two inverters, the last 0.3 um
  N / 0.5 um P per unit (equal to the read stack and the hold PMOS).
- The figures below up to "Review runs" were made before the hold PMOS, the
  replica's plate devices and the neutralisers in the comparator; the
  figures after them are in doc/notes/comp.md (kickback attempts 2 and 3).
- Cu = cap_cmim 3.6 x 3.6 um = 20.0 fF. SUM's wire estimate 15 fF.
- Measured parasitic on SUM from the step: tt, 35.441 mV at 1.2 V with
  Cu = 20.02 fF gives Ctot = 677.7 fF, Cpar = 47 fF (allowance 84 fF);
  ss (cap wcs, Cu = 21.96 fF), 29.642 mV at 1.0 V: Cpar = 49 fF.

## inl (benches/inl.sp, post benches/inl_fit.py)

Command: `signoff sim signoff/lirmac.toml inl --corner tt` (and ss, sf, ff, fs).
About 75 s a corner.

| corner | inl_lsb | gain_mv | gain_in / gain_w mV | gain_match_pct | mid_mv |
|---|---|---|---|---|---|
| tt | 0.00066 | 35.441 | 35.442 / 35.441 | 0.13 | -0.034 |
| ss | 0.00094 | 29.642 | 29.643 / 29.642 | 0.20 | -0.022 |
| sf | 0.00088 | 29.702 | 29.703 / 29.702 | 0.12 | -0.046 |
| ff | 0.00048 | 39.056 | 39.057 / 39.056 | 0.008 | -0.067 |
| fs | 0.00054 | 39.226 | 39.227 / 39.226 | 0.013 | -0.038 |

Row inl (at most 0.15 LSB): met at every corner on the schematic. R6: gain at
ss and sf, 1.0 V, at least 28 mV: met (ss 29.64 mV, sf 29.70 mV); this is the
step on SUM before the strobe, not yet the attenuated step the latch sees.
R2: IN and W sets' steps for N 0->1 and 15->16 agree within 0.20 % (limit 1 %).

## Review runs (tt unless said; decks benches/review_*.sp)

Run with a scratch configuration listing these decks as [[bench]] entries
(the same cells and [spice] options as signoff/lirmac.toml), e.g.
`signoff sim <config> review_r3 --corner tt`.

- R2, stack against keeper (review_r2k, DC sweep of BP, sf -40 C 1.0 V):
  stack 49.7 uA at BP = VDD/2, keeper at most 7.46 uA anywhere on the sweep:
  6.7 : 1 (at least 4 : 1 asked). With the strong hold (K5) the deck reads
  the keeper's own current; the strong hold, which DC enables at once, peaks
  at 52.0 uA and the whole pull-up at 59.4 uA, so it is the enable's delay
  that lets the stack win (the race is in design note K5).
- R2, unselected plates (review_r2, W = 0x00FF, IN = 0xFFFF, T = 8, three
  cycles, the first right after the writes): VDD - BP at the strobe, worst of
  rows 8..15: ff 0.25 mV, fs 0.23 mV (within 5 mV asked); worst from 4 ns after
  the plates move to the strobe: ff 0.44 mV, fs 0.33 mV. SUM - REF at N = 8:
  ff 19.45 mV, fs 19.56 mV (+0.5 step).
- R3 (review_r3, the column drawn out so that two more precharge PMOS join
  each plate): step 35.663 mV; largest |SUM - REF -+ 0.5 step| at N=16/T=15,
  N=15/T=15, N=1/T=0, N=0/T=0: 0.024 mV (0.3 mV asked); with the precharge
  PMOS three times as wide 0.015 mV; largest shift 0.011 mV (0.2 mV asked).
- R4 (review_r4, +10 mV on the supply 4.9 ns before the strobe): SUM - REF
  moves 0.149 mV at N = 8/T = 8 and 0.158 mV worst (N = 16/T = 15); 0.3 mV
  asked. This is the signal's own scaling with VDD: at half a step off
  threshold SUM has 0.5 Cu more (or less) on VDD than REF, and
  10 mV / 1200 mV x 17.8 mV = 0.148 mV; the rest is 0.01 mV.
- R6: see inl (ss 29.64 mV, sf 29.70 mV).
- R7 (review_r7, ss 1.0 V -40 C, T = 15, mean of N = 15 and N = 16, kit
  mismatch of every cap_cmim and MOS): 30 samples,
  `signoff sim <config> review_r7 --corner ss --samples 30` (2 min 15 s on
  two cores): sigma 0.60 mV, mean -0.20 mV, range -1.27 to +0.80 mV; step
  sigma 0.07 mV. Hand runs of six seeds with only the capacitor mismatch gave
  a spread of about 0.4 mV, with only the MOS mismatch about 0.05 mV. The
  arithmetic for 31 moving units at 0.28 % each gives 0.46 mV; the plan
  expects about 0.4 mV. At 3 sigma, 1.8 mV against the 1.2 mV the plan's
  budget line assumed.

- review_kickw0 after K5 (`signoff sim signoff/lirmac.toml review_kickw0
  --corner ff --at temp=-40,125 -j 2`): kick_float_mv 1.335 / 1.278,
  kick_held_mv 1.333 / 1.279 at -40 / 125 C, against 2.08 / 2.09 and
  1.36 / 1.34 before: rows selected with W = 0 now answer the kick as
  unselected rows do.

## Design failures met

1. VCM switches too weak at ss, -40 C, 1.0 V. Cause: the first transmission
   gates (N 1/0.13, P 2/0.13 um) measured 6.1 kohm at VCM = 0.7 V (the NMOS is
   nearly off at 0.3 V of gate drive), a 4.4 ns time constant with SUM's
   0.72 pF, so about 10 % of the strobe's kick on SUM survived the 8 ns
   precharge into the next cycle: at ss the fitted line sat 0.24 mV off at
   threshold, and the IN set's first step (after a cycle with no strobe before
   it) was 0.6 % larger than the W set's. Fix: N 4/0.13, P 8/0.13 um
   (1.5 kohm, 1.1 ns): mid_mv -0.02 mV, the sets agree within 0.2 %. Cost:
   about 8 fF more on SUM and on REF alike, the step at ff down 1.1 %.
2. (bench) The inl deck's W set was one count off: row 0 was cleared in the
   write window before the first W cycle, so the set began at N = 15. The fit
   script caught it (gain match 100 %, INL 0.8 LSB). Fix: the first clearing
   write moved one cycle later.
3. (bench) `.meas` lines of a netlist are not vectors inside the .control
   block after `run`; review_r2k measures inside the control block.

## Estimated wire loads

The schematic levels carry the kit's cparasitic as wire loads, at about 0.1 fF/um of metal with
fringe and a row pitch of 4.6 um set by the unit capacitor.

| net | run | load |
|---|---|---|
| SUM | over the 16 column and 16 threshold units, 2 x 16 x 4.6 um | 15 fF (REF has an equal dummy in lirmac_prech) |
| BL, BLB | 16 x 4.6 um and 10 um to the write driver, Metal2 | 8.4 fF each |
| WWL[i], RWL[i] | across the cell and capacitor (8 um) and 15 um from the control block | 2.3 fF each |
| BP[i] | read stack to bottom plate to prech, 12 um | 1.2 fF |
| SUM, REF at the macro | column foot to the input pair, 20 um | 2 fF each |
| CLKC | control to comparator, 30 um | 3 fF |
| OUTP, OUTN | comparator to control, 30 um | 3 fF each |
| TE0..TE3, TEH | control to the threshold drivers, 20 um | 2 fF each |
| TST | control to the trim's TEST switch, 40 um | 4 fF |
| DIP, DIN | comparator to the trim beside it, 5 um | 0.5 fF each |

The column sits between the control block on its left and the comparator at its foot, with the
trim against the comparator.
