# Records run outside CI

The configurations in `records/` run benches that CI's budget leaves out. Each is run by a make
target and judged against the specification's limits, or against the plan's targets where the
record is the plan's (the walk's 4 mV and weight band). The comparator and trim are extracted from
their layouts (Magic, capacitance only) and everything else is schematic with estimated wire
loads. The crossings, the trimmed column and the model's long runs are from the runs of
2026-12-25 and 2026-12-26 on the comparator and trim before the trim's change of design note C10
(unit 0.3/0.13 um, tail 0.5 um); the sigma, walk, yield and transfer records are on the drawn
cells after it.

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

## The raw offset's spread (`make sigma`)

The offset before trim (offset_raw, mid code, TEST off, extracted comparator and trim) on 200
fixed mismatch seeds at tt (1.2 V, 27 C) and 200 at ss (1.0 V, -40 C), run on the design of commit 5eeccd0 (trim unit 0.15/0.3 um, tail 0.55 um, the latch pairs in cross-quads).
`records/sigma.tcl` gives each corner's sample sigma and its 95 % upper bound,
s sqrt((n - 1) / chi2(0.05, n - 1)).

| corner | n | mean | sigma | sigma, 95 % upper bound |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 200 | -0.025 mV | 2.704 mV | 2.949 mV |
| ss, 1.0 V, -40 C | 200 | -0.168 mV | 2.612 mV | 2.848 mV |

The design sigma is 2.949 mV, so +-4 design sigma is +-11.8 mV. Six of the ss draws (samples 78,
88, 99, 111, 128 and 176) first failed their bisection: each latch stayed balanced to the end of
its 4.5 ns run 25 uV from its trip point. The bench now steps such a window out to eight
resolutions and takes its middle (design note C3), and those six were rerun by hand through
`benches/offset.py raw` with signoff's own header and netlist of each sample (the same draw),
giving -0.262, -1.082, -0.144, -0.188, +0.969 and +3.078 mV. The other 394 are signoff's runs.

## The trim walk (`make walk`)

Planted input offsets of +11.8 and -11.8 mV (4 design sigma) on nominal devices, extracted
comparator and trim, trimmed at 1.2 V, 27 C by the offset bench's search at each process corner
and read at the offset row's twelve points. The weight is the step between the code found and the
next one at the point, over the same step at 1.2 V, 27 C. Run on the design of commit 5eeccd0 (trim unit 0.15/0.3 um, tail 0.55 um, the latch pairs in cross-quads). Verdict SIGNOFF FAIL: all
four rows missed, listed in `signoff/pending` (trim_walk, trim_weight). Each cell gives the offset
after trim for +11.8 / -11.8 mV and, in parentheses, the two weights.

| corner | code | step at 1.2 V, 27 C | 1.0 V, -40 C | 1.0 V, 125 C | 1.32 V, -40 C | 1.32 V, 125 C |
|---|---|---|---|---|---|---|
| tt | 27 / 4 | 1.037 / 1.010 mV | -4.43 / +3.94 mV (0.631 / 0.648) | -0.38 / -0.47 (1.000 / 1.027) | -1.03 / +0.45 (0.921 / 0.946) | +3.45 / -4.41 (1.316 / 1.352) |
| ss | 29 / 2 | 0.900 / 0.900 mV | -5.43 / +4.98 (0.529 / 0.529) | -0.38 / -0.40 (0.970 / 0.970) | -0.66 / +0.12 (0.939 / 0.909) | +4.22 / -5.13 (1.364 / 1.334) |
| ff | 26 / 5 | 1.147 / 1.147 mV | -3.75 / +3.21 (0.690 / 0.690) | +0.07 / -0.94 (1.024 / 1.024) | -0.89 / +0.26 (0.928 / 0.928) | +3.40 / -4.38 (1.310 / 1.286) |

No search saturated. Against the plan's targets (4 mV after trim, weight 0.75 to 1.25), seven
results miss the offset and twelve the weight, all at 1.0 V, -40 C and at 1.32 V, 125 C. The walk
of the trimmed amount is -5.2 to +5.4 mV and the weight 0.529 to 1.364: the trimmed amount
follows the input pair's I / gm, which falls with temperature and supply (design note C10).
Before the change (+-8 mV planted, unit 0.3/0.13, run of 2026-12-25) every search saturated and
left up to 5.77 mV, and the weight read 0.3 to 0.45 at ss, 1.0 V, -40 C.

## The yield of the one-time trim (`make yield`)

The model's record: 100 batches of 1000 seeded dies (`model/lirmac_yield_tb.sv`), each drawn at
the design sigma (2.949 mV, the sigma record), trimmed in Icarus by the sequencer's RTL against
the comparator model in TEST with 0.21 mV rms of noise (the .noise estimate of the noise row's
worst corner, 0.210 mV at ff in the CI run of 40ddcad), then read at the twelve points through the model's trip
point, the raw offset plus the trimmed amount times the point's weight. The weights are the walk
record's, at each point the one further from 1 of the two planted signs, and the step is its
smallest at 1.2 V, 27 C (0.900 mV, ss), which gives the shortest range. Every die is read at all
twelve points, so it is counted at every process corner. Model figures, on the walk and sigma
records of the design of commit 5eeccd0 (trim unit 0.15/0.3 um, tail 0.55 um, the latch pairs in cross-quads).

| point | weight | dies over 5 mV | point | weight | dies over 5 mV |
|---|---|---|---|---|---|
| tt, 1.0 V, -40 C | 0.631 | 0 | ss, 1.32 V, -40 C | 0.909 | 0 |
| tt, 1.0 V, 125 C | 1.027 | 0 | ss, 1.32 V, 125 C | 1.364 | 2 |
| tt, 1.32 V, -40 C | 0.921 | 0 | ff, 1.0 V, -40 C | 0.690 | 0 |
| tt, 1.32 V, 125 C | 1.352 | 1 | ff, 1.0 V, 125 C | 1.024 | 0 |
| ss, 1.0 V, -40 C | 0.529 | 40 | ff, 1.32 V, -40 C | 0.928 | 0 |
| ss, 1.0 V, 125 C | 0.970 | 0 | ff, 1.32 V, 125 C | 1.310 | 0 |

40 of 100,000 comparators exceed 5 mV somewhere (4.0e-4, each of them at ss, 1.0 V, -40 C), none
saturated, and the worst is 6.20 mV from a raw offset of +12.87 mV. The eight-column macro's
figure is 1 - (1 - p)^8 = 3.2e-3. The target, 1 in 10,000 comparators, is missed by a factor of
four (listed in `signoff/pending`: trim_yield). The model takes the raw offset as fixed across
the points. The part of it that comes from Di-node mismatch walks like the trim, and this record
does not model that.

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
comparator and trim (`offset.py codes`, bisection to 10 uV), run on the design of commit 5eeccd0 (trim unit 0.15/0.3 um, tail 0.55 um, the latch pairs in cross-quads). It runs from -16.159 mV
at code 0 to +15.390 mV at code 31, monotonic, 1.018 mV a code on average. Every step lies
between 1.007 and 1.032 mV except the MSB's, 1.086 mV from code 15 to 16, a DNL of 0.07 step.
Before the change (unit 0.3/0.13, commit a8617c4) the trim ran from -6.33 to +5.71 mV, 0.388 mV a
code, with 0.604 mV at the MSB. The curve is `doc/plot_trim.png`. At ss, 1.2 V, 27 C the delay
bench's trip points on commit 8c63e0c give -14.047 mV at code 0 and +13.321 mV at code 31
(`signoff sim signoff/lirmac_core.toml delay --corner ss --at vdd=1.2 --at temp=27`, extracted),
so the range holds +-4 design sigma (+-11.8 mV) at ss as well.
