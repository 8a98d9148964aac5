# lirmac design review table

The plan's review (findings R1 to R10) and the second review of the plan (case S1), each with the
test or run that answers it, its result, and the run that made the result. Every figure is from
the schematic with estimated wire loads and junction areas (nothing is extracted yet). "signoff
run" is the CI run of `signoff run signoff/lirmac.toml`; "signoff sim B --corner C" is a single
bench; the review decks run by `make review`. Block notes with the full tables are in `docs/notes/`.

| finding | fix in the design | test or run | result | run |
|---|---|---|---|---|
| R1 evaluate ended at the strobe | IN, THR, TEST latched in lirmac_ctrl; RWL and plates held until the decision; then PHE falls, PHB, PHS, CLKC (the plan, section 4) | column bench: IN and THR change at CLK fall + 0.1 ns; zero errors at every corner; SUM - REF from strobe to decision in the kickback bench | 0 errors of 64 at tt, ss, ff, sf, fs (worst margin 14.3 mV, ss and sf); excursion 1.95 mV at ff (1.5 asked: open, see kickback in signoff/pending) | signoff run (column, kickback) |
| R2 unselected plates floated | half-latch keeper on every BP; since attempt 2 of the kickback also a hold PMOS per plate gated by RWL[i] | review_r2k (DC, sf -40 C 1.0 V); inl with N set by IN and by W; review_r2 (W = 0x00FF, IN = 0xFFFF) at ff and fs; column writes 0x00FF | stack 49.7 uA against keeper 7.46 uA: 6.7 : 1 (4 : 1 asked); IN and W steps 0 -> 1 and 15 -> 16 within 0.15 % at every corner (1 % asked); unselected BP within 0.25 mV (ff) and 0.23 mV (fs) of VDD at the strobe (5 mV asked); the strobe's kick with rows 8..15 selected at weight 0 (keeper only) 2.12 mV against 1.74 mV with them unselected (ff, -40 C; open, signoff/pending) | signoff sim review_r2k --corner sf; signoff run (inl); signoff sim review_r2 --corner ff, fs; signoff sim review_kickw0 --corner ff |
| R3 plates released above VDD | PHS opens first, PHB 0.2 ns or more later; keeper and hold bleed the injection | review_r3 (the column drawn out, precharge PMOS x1 and x3) | largest |SUM - REF -+ 0.5 step| 0.004 mV (0.3 asked); with 3x PMOS 0.005 mV; shift 0.005 mV (0.2 asked) | signoff sim review_r3 --corner tt |
| R4 REF did not copy SUM | REF: 16 Cu on VDD, 15.5 on VSS, the same switches, TEST-switch and input loads, a dummy of SUM's wire; since attempt 3 each replica plate behind a copy of SUM's plate drives | review_r4 (VDD through 1 ohm, +10 mV step during evaluate); kick_even_mv of the kickback bench | SUM - REF moves 0.148 mV (0.3 asked), of which 0.139 mV is the signal's own scaling with VDD; even kick -0.04 mV at ff | signoff sim review_r4 --corner tt; signoff run (kickback) |
| R5 trim unit too small | MOS-gate trim units on Di (0.3/0.13 um NMOS, bit k 2^k units each side, complementary), the arithmetic in lirmac_trim's comments; pedestal in TEST only (S1) | offset at codes 0, 14, 15, 16, 17, 31, tt 1.2 V 27 C; delay at codes 0, 15, 31 | mean step 0.81 mV (0.8 to 1.2 asked), 15 -> 16 1.04 mV (DNL +0.29 step, < 0.5); delay within 0.5 ps across codes, 1.430 ns worst | comp_lib bisection (docs/notes/comp.md); signoff run (delay) |
| R6 input pair against the summing line | Cu 20.0 fF (3.6 um square) with a 12/0.5 um pair (6 um2) | gain_mv at ss and sf, 1.0 V; kickback's attenuation at ff | gain 28.81 (ss) and 28.67 mV (sf), 28 asked; attenuation 1.8 % (-40 C) and 3.0 % (125 C) | signoff run (inl, kickback) |
| R7 half-step budget | half unit 2.53 um square (10.0 fF) by total capacitance; mismatch its own budget line | review_r7: 30 seeds, ss 1.0 V -40 C, T = 15; noise estimate | sigma of SUM - REF at threshold 0.42 mV (about 0.4 expected); noise 0.228 mV rms worst (ff), 0.5 asked | signoff sim review_r7 --corner ss --samples 30; signoff run (noise) |
| R8 trim walk under-budgeted | pedestal in TEST only; the offset bench prints the trim weight at each point | planted +8 mV, trimmed at 1.2 V 27 C, tt/ss/ff x 1.0/1.32 V x -40/125 C; then the offset row (10 seeds) | planted: worst 4.15 mV (ss 1.0 V -40 C; 3.5 asked: missed there, at tt 1.0 V -40 C (3.65) and at ss 1.32 V 125 C (3.73)), walk up to 52 % of the trimmed amount; offset row 2.88 mV worst of 120 (5 asked) | signoff sim of the offset bench with --planted-mv 8, nominal devices, tt/ss/ff (docs/notes/comp.md, last section); signoff run (offset) — open, below |
| R9 delay held one temperature | latch and Di' inverters sized at ss 1.0 V; fallback from a chain of stacked gates that a decision stops | delay at ss 1.0 V, -40 and 125 C, both signs, codes 0, 15, 31; fallback time at its ends | 1.430 ns (-40 C) and 1.263 ns (125 C), 1.6 asked on the schematic; fallback 3.52 ns after CLK fall at ss 1.0 V 125 C (4 asked), 3.83 at ss -40 C, 1.23 at ff 1.32 V -40 C, later than the slowest decision; no fallback in 87 decisions at any corner of the column bench | signoff run (delay, column); the logic's stand-alone bench, a scratch deck not committed (its figures are in spice/lirmac_ctrl.spice's header; listed in signoff/pending) |
| R10 trim search by one noisy decision | not built | Icarus bench on the model, 1000 seeded dies | not built | open, below |
| S1 a fixed half-step pedestal cannot centre the search | the pedestal (one trim unit on DIN, a dummy on DIP) is switched in only in TEST, its sign set so that the search's one-sided residual of -1..0 step becomes -0.5..+0.5 step in use | planted +8 mV, nominal devices, trimmed at 1.2 V 27 C, residual read with TEST off | -0.235 mV (tt, code 25), +0.015 mV (ss, 27), -0.205 mV (ff, 24): within half a step (0.8 mV step) | signoff sim of the offset bench with --planted-mv 8, nominal devices (docs/notes/comp.md, last section) |

## Open findings

- **R8, the trim's walk over supply and temperature.** The walk is measured (planted +8 mV and
  ten seeds at the offset row's points), but its share of the budget is larger than the plan's
  (up to 52 % of the trimmed amount, against -30 / +45 %), part of it from the MOS trim unit's own
  C-V; the row holds only because the raw offset is small. It stays open until the comparator and
  trim are drawn and the row is met extracted at every point.
- **R10, the trim search by one noisy decision.** The trim sequencer (majority of 31 decisions, a
  check of the codes either side, a saturation flag) and its Icarus bench on the model are not
  built yet; `signoff/pending` lists them. The offset bench's own search is one decision a bit in a
  noiseless transient, which R10 shows is not enough on silicon.
