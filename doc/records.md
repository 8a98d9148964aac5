# Records run outside CI

Three configurations in `records/` run benches that CI's budget leaves out. Each is run with
`signoff run` by a make target and judged against the specification's limits (the walk against
the plan's 3.5 mV). All are on the macro with the comparator and trim extracted from their layouts
(Magic, capacitance only) and everything else schematic with estimated wire loads. The figures
below are from the runs of 2026-12-25 on the netlist of design note L9 (the NAND DOUT latch).

## Crossings (`make crossings`)

Each block's shortest bench where the specification's ranges cross: process against supply and
temperature, and the MIM and resistor corners against the transistors' (`res`, `cap`; hbt is the
kit's bipolar corner). Nominal devices. Verdict SIGNOFF PASS, every row met.

| crossing | process, V, C, passives | column errors / margin | inl (LSB) | delay (ns) | kickback (mV) | offset after trim (mV) |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.0, -40, wcs | 0 / 13.96 mV | 0.0008 | 1.920 | 1.303 | 0.082 |
| ss_hot | ss, 1.0, 125, wcs | 0 / 13.94 mV | 0.0011 | 1.675 | 1.108 | 0.094 |
| ff_hot_low | ff, 1.0, 125, bcs | 0 / 13.66 mV | 0.0073 | 0.921 | 1.265 | 0.023 |
| sf_high | sf, 1.32, -40, typical | 0 / 18.33 mV | 0.0009 | 0.789 | 1.442 | 0.023 |
| fs_low | fs, 1.0, 125, typical | 0 / 13.82 mV | 0.0013 | 1.159 | 1.362 | 0.000 |
| ss_mim_bcs | ss, 1.0, -40, MIM and resistors bcs | 0 / 13.75 mV | 0.0010 | 1.921 | 1.455 | 0.082 |
| ff_mim_wcs | ff, 1.32, 125, MIM and resistors wcs | 0 / 18.40 mV | 0.0005 | 0.634 | 1.463 | 0.047 |

Limits: 0 errors, 0.15 LSB, 2 ns, 1.5 mV, 5 mV. The column's margin is the smallest |SUM - REF|
at a strobe over its 87 decisions; no decision needed the fallback. The offset here is on nominal
devices (trim code 16 at every crossing), so it shows the trim's walk alone; mismatch is in the
offset row of CI and in the two records below.

## The trimmed column under mismatch (`make mismatch-column`)

Two fixed mismatch seeds (samples 1 and 2 of `signoff`'s fixed seeds), at ss and at ff. Each
draw is first trimmed on itself at 1.2 V, 27 C in TEST (the 5-bit sign search of the column
deck, at the die's own process corner), then runs the whole column sequence with TEST off and
that code, at the corner's supply and temperature. Verdict SIGNOFF PASS.

| corner | sample | trim code | errors | margin | fallbacks |
|---|---|---|---|---|---|
| ss, 1.0 V, -40 C | 1 | 5 | 0 of 87 | 13.61 mV | 0 |
| ss, 1.0 V, -40 C | 2 | 17 | 0 of 87 | 13.48 mV | 0 |
| ff, 1.32 V, 125 C | 1 | 8 | 0 of 87 | 17.82 mV | 0 |
| ff, 1.32 V, 125 C | 2 | 17 | 0 of 87 | 17.72 mV | 0 |

This record runs at reltol 5e-5 (CI: 1e-4): at 1e-4 the first draw at ss stopped at 556.9 ns with
"timestep too small" (design note L10). On nominal devices the same corners give 13.96 mV (ss, crossing
ss_cold above) and 18.07 mV (ff, column bench of the CI run of 8cfc539): the trim takes out most of each
draw's offset.

## The trim walk (`make walk`)

A planted input offset of +8 mV and of -8 mV on nominal devices (design review R8), trimmed at
1.2 V, 27 C by the offset bench's search and read at the offset row's twelve points (tt, ss, ff at
1.0 and 1.32 V, -40 and 125 C). Rows against the plan's 3.5 mV for the offset after trim with
its walk. Verdict SIGNOFF FAIL: both rows missed, and listed in `signoff/pending` (trim_walk).
This run came before the offset bench's `--walk` option (design note L11), when the bench
measured the trim point, the walk and the weight in every run; `--walk` keeps the same code.

| process | +8 mV: left at the trim point | +8 mV: worst after trim (where) | -8 mV: left at the trim point | -8 mV: worst after trim (where) |
|---|---|---|---|---|
| tt | -2.29 mV | 4.80 mV (1.0 V, -40 C) | +1.70 mV | 4.41 mV (1.0 V, -40 C) |
| ss | -3.21 mV | 5.77 mV (1.0 V, -40 C) | +2.66 mV | 5.38 mV (1.0 V, -40 C) |
| ff | -1.46 mV | 3.80 mV (1.0 V, -40 C) | +0.86 mV | 3.35 mV (1.0 V, -40 C) |

The search saturates in every case (code 31 for +8 mV, 0 for -8 mV): the extracted trim's range
at 1.2 V, 27 C is about 6.3 mV at tt and 5.3 mV at ss, short of 8 mV, because its step is 0.48 to
0.50 mV against the plan's 0.8 to 1.2 mV (trim_step; design note Y3). The walk of the trimmed
amount from the trim point is -2.55 to +2.21 mV (+8 mV) and -2.43 to +2.72 mV (-8 mV), worst at
1.0 V, -40 C and at 1.32 V, 125 C; the plan budgets +45 % and -30 % of the trimmed amount. The
step read at each point (one code either side) falls from 0.52 to 0.57 mV at 1.32 V, 125 C to
0.15 mV at ss, 1.0 V, -40 C: the trim's weight follows the tail current. The offset row itself
holds (1.57 mV worst of 120 draws in the CI run of 8cfc539, extracted) because the raw offsets of the draws
are small.
