# Comparator and trim (lirmac_comp, lirmac_trim): design notes

All figures below are schematic (xschem netlists with junction areas and
estimated wire loads), ngspice with the kit's models.

## Design failures met

1. **Latch hung at ss, -40 C, 1.0 V.** First cut: 2 um tail, balanced Di'
   inverters (P 2 um, N 0.5 um). At ss -40 C 1.0 V both Di nodes fell from
   VDD to 0.3 V in about 0.25 ns, their difference (about 7 mV for 10 mV in)
   collapsed as the pair left saturation before the Di' inverters tripped,
   both Di' rose together and the outputs sat at 0.45 to 0.55 V for over
   5 ns: there, with Vtn and |Vtp| near 0.5 V, neither cross pair has gain.
   Cause: too little Di' skew for the latch. Fix: tail 0.5/0.13 (Di falls
   over about 0.45 ns at tt, so the skew is a larger share of a longer
   integration) and the Di' inverters skewed to trip high (P 4 um, N 0.3 um),
   near VDD - |Vtp|, while the Di difference is largest; latch tails 4 um,
   NMOS cross pair 2 um. Delay at ss 1.0 V is now 1.08 ns at -40 C.
2. **Trim bit 4 short: step 0.35 mV at code 15 to 16 against 1.1 mV.** The
   unit drivers were all 0.3 um: as Di falls, 16 unit gates couple into
   bit 4's X node and lift it, so bit 4 switched less than 16 units. Fix:
   the pull-down holding X scaled with the bit (0.3, 0.5, 1, 2, 4 um). Step
   at 15 to 16 is now 1.10 mV against a mean of 0.86 mV (DNL +0.29 step).
3. **A decision can stay unresolved near the trip.** In a noiseless run at
   ss -40 C the latch can still be balanced at the end of the run when the
   input is within microvolts of the trip. The bisection reads such a run
   as "at the trip" only if the points one tolerance either side decide
   clearly both ways; otherwise the bench fails (benches/comp_lib.py).
4. **Deeper weak inversion tried and dropped.** An input pair of 18/0.33 or
   a 0.3 um tail made the trim weight smaller (step 0.44 mV) and the delay
   longer (1.66 ns at ss -40 C) without reducing its supply dependence.

5. **Kickback on SUM - REF 12.6 / 13.9 mV at ff (row 1.5 mV); open, now
   5.5 / 5.0 mV.** Probed in the kickback deck (SUM, REF, Di, OUT, tail) and
   in a stand-alone strobe with both inputs floating on 714 fF, SUM's 16
   plates modelled as 20 fF in series with 2.7 fF and the 38 kohm keeper.
   Causes, ff, -40 C, REF - SUM = +-19.5 mV: (a) attenuation 9 to 11 %
   (odd part about 2 mV) up to the comparator's decision: the Miller pull of
   the Di split through the pair's Cgd, most of it, and the gate
   capacitance's rise as the channel forms; (b) a common kick of -15 to -18
   mV by the decision (about half as the tail falls, half as Di falls through
   Cgd) that SUM's unselected plates turn differential: their BP nodes float
   at the strobe (keeper time constant near 1 ns), so SUM's capacitance to a
   fast kick is about 430 fF at N = 0 against REF's 714 fF, and SUM moved 15
   mV where REF moved 6 (even part 5.6 to 7 mV); (c) the old window ran to
   ctrl's XOR, one gate after the outputs split, while the pair enters triode
   and its Cgd grows (+4.5 mV). A longer, narrower pair (6/1, 4/1.5), a
   smaller tail, a cascode or a shorter pair (24/0.25) moved these by 30 %
   at most.
   Fix: the window ends at the comparator's own decision (|OUTP - OUTN|
   through VDD/2); neutralisers MXP/MXN (10 x 1/0.13, gate on one input,
   source and drain on the other side's Di) cancel the Miller part; MIMs
   from each input to two local clock copies, CKF (1.2 um, fast, with the
   tail's fall) and CKS (2.9 um, a ramp with the Di fall), return the common
   charge; the neutraliser's load on Di cut the trim step from 0.87 to 0.57
   mV, so the trim unit went from 0.2 to 0.3 um (step 0.81 mV). Now
   atten_pct 2.2 / 3.9 %, kick_even_mv 0.32 / 0.65, kick_cm_mv 5.1 / 4.6,
   kickback_mv 5.48 / 5.02 at -40 / 125 C. What is left is a spike of 2 to 4
   mV on SUM 50 to 75 ps after the strobe: the tail starts to fall about
   25 ps before CKF rises, and SUM's floating plates make the mismatch
   differential (REF moves 0 to 0.5 mV, SUM 2.5 to 4.4). Gating the tail
   from CKF made it worse (10.8 / 11.3 mV: the MIM then leads the tail).
   Not met. Next: an edge for the fast MIM that lands with the tail's fall
   (half the fast MIM on CLKC and half on CKF, each 1.14 um, or a slower
   CLKC edge inside the cell); and in the column, plates held firmly through
   evaluate (or REF's replica floating likewise) so that a common kick stays
   common.

## Trim weight walk (the open risk of the offset row)

The trim moves charge balance on Di, so its weight follows the input pair's
I/gm and the unit's C-V: step 0.86 mV at tt 1.2 V 27 C, 0.49 mV at tt 1.0 V
-40 C, 1.20 mV at tt 1.32 V 125 C (planted runs below). An ideal 1 fF on DIP
moved the offset 1.83 mV at ss 1.2 V 27 C and 1.60 mV at ss 1.0 V 27 C
(-12 %), while the trim at code 0 moved from -9.2 to -5.9 mV (-36 %): the
MOS unit's own C-V (its channel is weaker with Di swinging only 1.0 to
0.65 V above a 0.5 V threshold) adds to the walk. The walk scales with the
amount trimmed, so a small raw offset is what keeps the row.

## Runs (commands and figures)

Hand runs use a header like signoff's (`.lib cornerMOSlv.lib mos_<c>` or
`mos_<c>_mismatch`, `.option seed=N`), SPICE_USERINIT_DIR pointing at a
.spiceinit with the kit's OSDI files, and the benches' own code:
`SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... SIGNOFF_VDD=...
SIGNOFF_TEMP=... python3 benches/offset.py MODE`.

- Offset against all 32 codes (R5), `offset.py codes`, tt 1.2 V 27 C, no
  mismatch: code 0 -13.49 mV, 15 -0.56, 16 +0.54, 31 +13.46 mV; step 0.85
  to 0.92 mV except 15 to 16: 1.10 mV; mean 0.87 mV; DNL at 15 to 16
  +0.29 step (< 0.5). Range +-13.5 mV (target about +-15: a little short).
  512 ngspice runs, 258 s.
- Delay (R9), `delay.py`, ss nominal devices, 1.0 V, 1 mV beyond the trip,
  both signs, 10 fF plus a kit-sized inverter on each output:
  -40 C: codes 0, 15, 31: 1.076, 1.075, 1.076 ns (trips -5.48, -0.22,
  +5.46 mV); 125 C: 0.983, 0.983, 0.984 ns (trips -10.65, -0.45, +10.61 mV).
- Noise, `signoff sim signoff/lirmac.toml noise --corner tt`: t_int 0.44 ns,
  bandwidth 1.14 GHz, 0.197 mV rms (input pair only, an estimate from .noise).
- Raw offset at code 16, tt 1.2 V 27 C, seeds 1 to 10 (hand header with
  mos_tt_mismatch): -0.68, -2.05, 4.63, 2.16, 3.11, 1.92, 1.00, 1.56, 8.31,
  2.02 mV (sigma about 2.8 mV; seed 9 beyond the plan's 5 mV).
- Input gate load (AC at INP, tt, Di held by sources): 15.2 fF in reset,
  29.3 fF evaluating with Di at 1.0 V: a rise of about 14 fF, about 2 % of
  the column's 714 fF (attenuation target < 5 %). A small-signal estimate,
  not the kickback bench.
- offset row sample, `signoff sim signoff/lirmac.toml offset -j 1 --corner
  ss --samples 2 --at vdd=1.0 --at temp=-40`: codes 17 and 19, offsets
  0.56 and 1.56 mV, step 0.37 mV; 82 s for 2 runs (about 40 s a run, 58
  ngspice runs each).
- Planted +8 mV in series with INP (R8), `offset.py trimmed --planted-mv 8`,
  nominal devices, trimmed at 1.2 V 27 C at each process corner (codes:
  tt 25, ss 26, ff 24; residual there +0.32, -0.33, +0.40 mV). Offset in
  use (walk from the trim point), mV:

  | corner | 1.0 V -40 C | 1.0 V 125 C | 1.32 V -40 C | 1.32 V 125 C |
  |---|---|---|---|---|
  | tt | -3.34 (-3.66) | +0.16 (-0.16) | +0.02 (-0.30) | +3.61 (+3.29) |
  | ss | -4.28 (-3.95) | -0.76 (-0.43) | -0.33 (0.00) | +3.52 (+3.85) |
  | ff | -2.57 (-2.97) | +0.45 (+0.05) | -0.04 (-0.44) | +3.26 (+2.86) |

  All within 5 mV; 1.0 V -40 C and 1.32 V 125 C miss the 3.5 mV target
  (worst 4.28 mV at ss 1.0 V -40 C): the walk is 40 to 50 % of the amount
  trimmed, against the plan's -30 / +45 %.
- Ten seeds of the offset row at tt, 1.0 V, -40 C (the coldest, lowest
  supply point), `signoff sim signoff/lirmac.toml offset -j 1 --corner tt
  --samples 10 --at vdd=1.0 --at temp=-40`: codes 7 to 18, offset 0.01 to
  2.87 mV (worst: sample 9), step 0.50 to 0.75 mV, same-draw check 3.9 uV.

### After the kickback fix (neutralisers, compensation MIMs, trim unit 0.3 um)

All schematic. Same commands as above unless given.
- Kickback, `signoff sim signoff/lirmac.toml kickback -j 2 --corner ff --at
  temp=-40,125` (decision = the comparator's outputs splitting): kickback_mv
  5.48 (-40 C), 5.02 (125 C); atten_pct 2.20 / 3.91; kick_even_mv 0.32 /
  0.65; kick_cm_mv 5.05 / 4.58. Row 1.5 mV: not met. (Before: 12.58 at -40 C
  with the XOR as the decision, the same deck otherwise.)
- Delay, `signoff sim signoff/lirmac.toml delay -j 2 --corner ss --at vdd=1.0
  --at temp=-40,125`: 1.430 ns at -40 C, 1.263 ns at 125 C (codes 0, 15, 31
  within 0.5 ps of each other; trips +-5.17 mV at -40 C, +-9.97 mV at 125 C).
- Trim at tt, 1.2 V, 27 C, nominal devices, comp_lib bisection at codes 0,
  14, 15, 16, 17, 31: -12.570, -1.321, -0.528, +0.516, +1.309, +12.558 mV;
  mean step 0.81 mV, steps 14-15 0.79, 15-16 1.04, 16-17 0.79 (DNL at 15 to
  16 +0.29 step); range +-12.6 mV. (The whole 32-code sweep not rerun.)
- Offset row, `signoff sim signoff/lirmac.toml offset -j 2 --corner tt
  --samples 4 --at vdd=1.0 --at temp=-40`: codes 12 to 19, offset 0.12 to
  1.37 mV, step 0.44 to 0.47 mV, same-draw check 3.9 uV; 91 s. Ten samples
  and ss 1.0 V -40 C / ff 1.32 V 125 C not run after the change.
- Noise, `signoff sim signoff/lirmac.toml noise --corner tt`: 0.168 mV rms
  (t_int 0.59 ns, an estimate from .noise).

### Kickback attempts 2 and 3 (prech and thresh plate drives)

All schematic, `signoff sim signoff/lirmac.toml kickback --corner ff` (both temperatures).
- Attempt 2, a hold PMOS of 2/0.13 um per plate gated by RWL[i] (prech), REF's replica plates
  straight on the rails: kickback_mv 3.85 / 3.08 at -40 / 125 C, atten_pct 1.75 / 2.89,
  kick_even_mv 0.32 / 0.35, kick_cm_mv 3.64 / 3.42. A probe of the same deck at ff, -40 C (SUM, REF,
  the tail, CKF, CLKC, Di, outputs written out around the strobes of the N = 0 and N = 16 cycles):
  the tail starts to fall about 30 ps before CKF rises; in those 50 ps SUM moved -4.5 mV and REF
  -2.1 mV (N = 16) and -4.0 against -1.9 mV (N = 0).
- Attempt 3, the hold PMOS 0.5 um (= the threshold driver's PMOS per unit), the threshold driver's
  NMOS 0.3 um per unit (= the read stack, two 0.6 um in series), REF's replica plates each behind
  copies of those devices: kickback_mv 2.03 / 1.86, atten_pct 1.81 / 3.00, kick_even_mv -0.04 /
  -0.04, kick_cm_mv 5.33 / 4.99. The same probe: SUM and REF now move alike (-5.2 and -5.0 mV at
  the tail's fall); what is left follows the input's sign (REF - SUM moves toward zero by 1.9 mV at
  N = 0 and by 1.2 mV at N = 16 for about 30 ps as the tail falls): the tail's fall reaches the two
  inputs through the pair's gate-source capacitances, which differ with the +-19 mV input; the
  compensation MIMs return only the common part. Not met (row 1.5 mV); see signoff/pending.
- review_kickw0 at ff, -40 C (selected plates with weight 0, held by the keeper alone, N = 8):
  kick_float_mv 2.12, kick_held_mv 1.74 (the same count with those rows unselected).
- inl after attempt 3: `signoff sim signoff/lirmac.toml inl --corner tt` gain_mv 34.43, inl_lsb
  0.0010; `--corner sf` gain_mv 28.67 (R6: at least 28), inl_lsb 0.0011. The gain at tt was 35.44
  before the neutralisers (about 20 fF of gate on each input).

### Kickback attempt 4 (fast MIMs on CLKC)

Comparator and trim extracted. Design note C9 has the cause.
- `signoff sim signoff/lirmac.toml kickback --corner ff`: kickback_mv 1.204 / 1.066 at -40 / 125 C,
  atten_pct 0.80 / 2.13, kick_even_mv 0.13 / 0.11, kick_cm_mv 8.6 / 8.4 (before: 1.527 / 1.406,
  atten_pct 0.78 / 2.11, kick_even_mv 0.10 / 0.07, kick_cm_mv 5.4 / 4.0); 66 s for both.
- `signoff run signoff/lirmac_core.toml`: DRC clean, LVS match, delay 1.916 ns at -40 C and 1.673 ns
  at 125 C (ss, 1.0 V); SIGNOFF PASS in 63 s. `signoff sim signoff/lirmac.toml delay --corner ss`
  gives the same figures.
- `signoff sim signoff/lirmac.toml noise --corner ff`: 0.204 mV rms.
- `signoff sim signoff/lirmac.toml column --corner ss`: 0 errors of 88 decisions, margin 13.92 mV,
  no fallback; 7 min 47 s. `ctrl --corner ff --at temp=-40`: phe_margin_ns 0.247. `inl --corner sf`:
  gain_mv 27.86, inl_lsb 0.00093 (the inputs' load is unchanged).

### Kickback attempt 5 (strong hold in prech, selected rows storing 0 in the bench)

Comparator and trim extracted, the rest schematic. Design note K5 has the cause and the race
margins; the comparator is unchanged.
- The kickback deck with its new pairs (rows 8..15 selected and storing 0), on the netlists before
  the change: kickback_mv 1.866 / 1.803 at -40 / 125 C. After it, `signoff sim signoff/lirmac.toml
  kickback --corner ff -j 2`: kickback_mv 1.183 / 1.029, kick_w0_mv 1.183 / 0.980, atten_pct
  0.88 / 2.21, kick_even_mv 0.14 / 0.11, kick_cm_mv 8.64 / 8.38; 6 min 6 s for both on a shared
  machine (design note K5 compares the times side by side).

### Planted +8 mV on the current comparator and trim (R8, S1)

Schematic, nominal devices, a scratch copy of signoff/lirmac.toml whose offset command is
`python3 benches/offset.py trimmed --planted-mv 8`, run as `signoff sim <copy> offset --corner C
--samples 0 --at vdd=1.0,1.32 --at temp=-40,125` for C = tt, ss, ff. Trimmed at 1.2 V, 27 C in
TEST; the residual at the trim point read with TEST off: tt code 25, -0.235 mV; ss code 27,
+0.015 mV; ff code 24, -0.205 mV (within half a step everywhere; the step there is 0.8 mV).
Offset in use (walk from the trim point), mV:

| corner | 1.0 V -40 C | 1.0 V 125 C | 1.32 V -40 C | 1.32 V 125 C |
|---|---|---|---|---|
| tt | -3.65 (-3.41) | -0.47 (-0.23) | -0.52 (-0.29) | +2.80 (+3.04) |
| ss | -4.15 (-4.17) | -0.58 (-0.59) | -0.05 (-0.06) | +3.73 (+3.72) |
| ff | -2.99 (-2.78) | -0.22 (-0.01) | -0.60 (-0.39) | +2.51 (+2.71) |

All within 5 mV; three points miss the review's 3.5 mV (ss and tt at 1.0 V, -40 C; ss at 1.32 V,
125 C): the walk is up to 52 % of the amount trimmed (ss, 1.0 V, -40 C), against the plan's
-30 / +45 %. The earlier table above was made before the neutralisers and the 0.3 um trim unit.

### The trim that holds (design note C10)

Short bench outside signoff (a script in /tmp, not committed): the extracted comparator of the
CI run of 08cd262 with the extracted trim netlist, its unit devices rescaled by hand, nominal
devices, the comp_lib strobe and bisection to 20 uV, run in parallel processes. Weights are the
step over codes 12 to 20 at each of the twelve points over the same step at 1.2 V, 27 C; range
is codes 0 and 31 at 1.2 V, 27 C; delay is 1 mV at code 15 into the delay bench's load at ss,
1.0 V; kickback is the kickback deck at ff with the same netlists spliced in. The table is in
design note C10. A 40-seed raw offset of the chosen trial (unit 0.15/0.3, tail 0.55 um) at ss,
1.0 V, -40 C gave a sigma of 2.53 mV and 30 seeds at tt 2.85 mV; the 200-seed sigma record on the
drawn cells is in `doc/records.md`.

