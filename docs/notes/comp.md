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
