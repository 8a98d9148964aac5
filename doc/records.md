# Records run outside CI

Three configurations in `records/` run benches that CI's budget leaves out. Each is run with
`signoff run` by a make target and judged against the specification's limits (the walk against
the plan's 3.5 mV). All are on the macro with the comparator and trim extracted from their layouts
(Magic, capacitance only) and everything else schematic with estimated wire loads. The figures
below are from the runs of 2026-12-25 on the netlist of design note L9 (the NAND DOUT latch).

## Crossings (`make crossings`)

Each block's shortest bench where the specification's ranges cross: process against supply and
temperature, and the MIM and resistor corners against the transistors' (`res`, `cap`; hbt is the
kit's bipolar corner). Nominal devices. Run on commit 1d6bcfe: the pin contract without input
latches (inputs at their levels at t_V, P1's case of W = 0x00FF, IN 0xFF00 then 0xFFFF, THR 15
then 8, in the column sequence), the comparator's fast MIMs on CLKC (design note C9) and the DOUT
latch behind the output inverters (L13). Verdict SIGNOFF FAIL: the kickback misses 1.5 mV at
ss_mim_bcs. The specification bounds kickback at the fast corner, where it is met (1.20 mV); this
crossing is listed in `signoff/pending` (kickback_slow).

| crossing | process, V, C, passives | column errors / margin | inl (LSB) | delay (ns) | kickback (mV) | offset after trim (mV) |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.0, -40, wcs | 0 / 13.92 mV | 0.0008 | 1.916 | 1.474 | 0.094 |
| ss_hot | ss, 1.0, 125, wcs | 0 / 13.97 mV | 0.0011 | 1.673 | 1.124 | 0.082 |
| ff_hot_low | ff, 1.0, 125, bcs | 0 / 13.67 mV | 0.0073 | 0.920 | 1.324 | 0.012 |
| sf_high | sf, 1.32, -40, typical | 0 / 18.34 mV | 0.0009 | 0.786 | 1.053 | 0.035 |
| fs_low | fs, 1.0, 125, typical | 0 / 13.79 mV | 0.0013 | 1.158 | 1.373 | 0.012 |
| ss_mim_bcs | ss, 1.0, -40, MIM and resistors bcs | 0 / 13.75 mV | 0.0010 | 1.917 | **1.575** | 0.094 |
| ff_mim_wcs | ff, 1.32, 125, MIM and resistors wcs | 0 / 18.42 mV | 0.0005 | 0.632 | 0.998 | 0.059 |

Limits: 0 errors, 0.15 LSB, 2 ns, 1.5 mV, 5 mV. The column's margin is the smallest |SUM - REF|
at a strobe over its 88 decisions; no decision needed the fallback. P1's case gave no error at
ss_hot (ss, 1.0 V, 125 C), the crossing that the review names. The offset here is on nominal
devices (trim code 16 at every crossing), so it shows the trim's walk alone; mismatch is in the
offset row of CI and in the two records below.

The fast MIMs on CLKC cut the kickback at the fast crossings (ff_mim_wcs 1.458 to 0.998 mV,
sf_high 1.423 to 1.053 mV) and raised it at the slow ones (ss_cold 1.401 to 1.474 mV,
ss_mim_bcs 1.520 to 1.575 mV), against the run on commit 690bedd, which had the pin contract and
the earlier comparator. C9's probe, which timed the CLKC kick against the tail's fall, was run at
ff alone; at ss it has not been run.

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

## The model's long runs (`make model-records`)

The model bench characterises the comparator and trim (extracted) and the column (schematic) at
tt (1.2 V, 27 C) and ss (1.0 V, -40 C), and the real-number model (`model/lirmac_model.sv`) then
runs in Icarus on those parameters. Each trip point is run at the corner's raw offset (code 16,
nominal devices) and at +5 and -5 mV, the offset row's limit, and each with the corner's .noise
estimate and with 1 mV rms, the noise row's limit. Every N from 0 to 16 is decided against every
T from 0 to 15, 200 times each (54,400 decisions), then 1,000,000 random IN, W and THR words. The
margin is the smallest noiseless distance of the comparator's input from its trip point. Run on
commit 690bedd; model figures, on parameters from the extracted comparator and schematic column.

| corner | trip point (mV) | noise (mV rms) | errors, every N against every T | worst margin (mV) | errors, random sequence |
|---|---|---|---|---|---|
| tt | -0.007 | 0.150 / 1.000 | 0 / 0 | 16.72 | 0 / 0 |
| tt | +5.000 | 0.150 / 1.000 | 0 / 0 | 11.73 | 0 / 0 |
| tt | -5.000 | 0.150 / 1.000 | 0 / 0 | 11.73 | 0 / 0 |
| ss | -0.081 | 0.103 / 1.000 | 0 / 0 | 13.93 | 0 / 0 |
| ss | +5.000 | 0.103 / 1.000 | 0 / 0 | 9.05 | 0 / 0 |
| ss | -5.000 | 0.103 / 1.000 | 0 / 0 | 9.01 | 0 / 0 |

Parameters at tt: gain 33.46 mV a count, column offset -0.002 mV, t0 0.741 ns, tau 0.019 ns. At
ss: 28.06 mV, -0.018 mV, 1.568 ns, 0.053 ns. The model's column is linear by construction, so
this record sets noise and offset against the margin; the inl row covers linearity on the
transistors.

The regeneration law is fitted at 3 and 10 mV beyond the trip point, both signs. From about
30 mV up the extracted comparator decides faster than the law (100 mV: 0.653 ns at tt against the
law's 0.785 ns, 20 % apart; 28 % at ss), so a fit at 10 and 100 mV made tau about four times too
large and missed the model row at ss (20.16 % at 1 mV). With the 3 and 10 mV fit the 1 mV
prediction is 0.07 % off at tt and 0.91 % at ss (`delay_error_pct`); the bench prints the 100 mV
error as `delay_error_100mv_pct`, which no row reads.

## The trim transfer (`make trim-transfer`)

The trip point with TEST off at each of the 32 codes, tt, 1.2 V, 27 C, nominal devices, extracted
comparator and trim (`offset.py codes`, bisection to 10 uV; run on commit a8617c4, with the
fast kickback MIMs on CLKC). It runs from -6.326 mV at code 0 to +5.710 mV at code 31, monotonic,
0.388 mV a code on average. Every step lies between 0.372 and 0.427 mV except the MSB's,
0.604 mV from code 15 to 16: a DNL of 0.56 step there, against the plan's half step. The curve is
`doc/plot_trim.png`.
