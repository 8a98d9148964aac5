# lirmac

lirmac is a hard macro for an edge inference accelerator, on IHP SG13G2 sg13_lv devices: one
16-row binary compute-in-memory column that turns sixteen stored weights and sixteen input bits
into a thresholded decision each 20 ns cycle,

    DOUT = 1  when  N = popcount(IN & W) >= T + 1,   T = THR[3:0] in 0..15,

read by a double-tail comparator (Jeon and Kim's topology: NMOS input stage, an inverter pair
between Di and Di', an NMOS-regenerating output latch) with a 5-bit capacitive offset trim on its
Di nodes. The trim is found once, in test mode at 1.2 V and 27 C, and must hold from 1.0 to
1.32 V and from -40 to 125 C with zero decision errors at 50 MS/s.

```
 IN[15:0] THR[3:0] TEST CLK WE WD                 WWL[15:0]          TRIM[4:0]
    |        |      |    |   |  |                     |                  |
 +--v--------v------v----v---v--v------------------+  |        +---------v--------+
 | lirmac_ctrl (kit standard cells): input latches, |  |        | lirmac_trim:     |
 | phases PHS, PHB, PHE; RWL = IN & PHE; TE = THR & |  |        | 5-bit MOS-gate   |
 | PHE; write driver BL/BLB; strobe CLKC; decision  |  |        | units on DIP/DIN;|
 | or fallback; DOUT capture                        |  |        | TEST: INP = INN, |
 +--+----------+---------+-------------+------------+  |        | pedestal in TEST |
    | RWL, BL  | TE, TEH | PHS, PHB    | CLKC   ^     |        +---+----------+---+
 +--v----------v---------v-------------|--------|-----v---+        | DIP/DIN  | INP/INN
 | lirmac_column: 16 x lirmac_bitcell (8T) + one cap_cmim |    +---v----------v---+
 | each (top plate SUM, bottom BP[i]); lirmac_thresh      |    | lirmac_comp:     |
 | (1, 2, 4, 8 Cu + Cu/2 on SUM); lirmac_prech (BP        |    | double tail,     |
 | precharge, holds and keepers, VCM -> SUM and -> REF,   |    | inverter pair,   |
 | REF replica with SUM's plate drives)          SUM, REF +--->| NMOS latch       |
 +--------------------------------------------------------+    +--------+---------+
                                               INP = REF, INN = SUM       | OUTP/OUTN -> ctrl
```

At threshold the injected charge is zero, so SUM sits at VCM whatever the total capacitance is;
one count moves SUM by VDD Cu / Ctot, about 28.8 mV at 1.0 V (schematic, inl bench in the CI run, ss).

## Results

Figures of the whole `signoff run signoff/lirmac.toml` in CI (`.ci/run` on a clean clone, all
corners), schematic view.

| row (the specification) | limit | figure | where | status |
|---|---|---|---|---|
| function_tt: 64 decisions at 50 MS/s, tt | 0 errors | 0 errors, worst margin 17.1 mV | column bench, tt 1.2 V 27 C | met |
| function: the same at every corner | 0 errors | 0 errors at tt, ss, ff, sf, fs (margins 17.1, 14.3, 18.6, 14.3, 18.8 mV; 87 decisions each, no fallback) | column bench | met |
| offset_trimmed: after the 1.2 V, 27 C trim, 10 seeds | <= 5 mV | 2.88 mV worst of 120 (ss, 1.0 V, -40 C, seed 9) | offset bench, tt/ss/ff x 1.0/1.32 V x -40/125 C | met (schematic; extraction pending) |
| delay: 1 mV into 10 fF, ss, 1.0 V | <= 2 ns | 1.430 ns at -40 C, 1.263 ns at 125 C | delay bench, codes 0, 15, 31, both signs | met (schematic; extraction pending) |
| kickback: differential, on SUM - REF, ff | <= 1.5 mV | 1.95 mV at -40 C, 1.87 mV at 125 C | kickback bench | not met (pending) |
| inl: counts 0 to 16 | <= 0.15 LSB | 0.0011 LSB worst (sf); gain 28.7 (sf) to 37.9 mV (fs) | inl bench, every corner | met |
| power: column, comparator, control, VCM, tt, 1.2 V, 50 MS/s | <= 100 uW | 103.1 uW: control logic 62.4, column, comparator and trim 40.7, VCM 0.005 | power bench, 64 decisions, all ones stored | not met (pending) |
| model_delay | within 20 % | no model yet | | not built (pending) |
| trim_residual: ten seeds at 1.2 V | <= 1 step | no sequencer yet | | not built (pending) |
| noise (stretch): estimate from .noise | <= 1 mV rms | 0.228 mV rms worst (ff) | noise bench, every corner | met |
| offset_sigma (stretch): before trim, 30 seeds | < 6 mV | 2.73 mV | offset_raw bench, tt | met |
| sequencer_bench, sequencer_reset, flow_* | 0 failures, 0 unknown, no violation, slack >= 0 | no sequencer yet | | not built (pending) |

Every figure is from a run of `signoff run signoff/lirmac.toml` or `signoff sim` on the
schematic with estimated wire loads (kit `cparasitic`) and junction areas on every MOS; nothing is
extracted yet (the comparator and trim are not drawn). Rows that are not met, and every part not
built yet, are listed in `signoff/pending`, which CI prints. The design-review table is
`doc/review.md`, the design failures met are in `doc/design-notes.md`, each block's own record
of runs is in `doc/notes/`.

## Set-up

The project needs the tools of this machine kind (ngspice 45, xschem, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 with numpy and pytest) and **`signoff`**, the project's sign-off tool, which
runs the benches at every corner of the locked limits and judges each figure. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

    make column     # the main job: the whole macro on transistors at the typical corner
    make test       # the tests: own tests, then signoff run on each configuration, then the pending list

`make test` is what CI (`.ci/run`) runs; on 8 cores it takes about 32 minutes, most of it the
column bench at ss, 1.0 V, -40 C (one ngspice thread a run). `make check` runs the project's own tests alone (seconds);
`make netlist` netlists the xschem leaf cells into `build/xschem/`; `make review` reruns the
design-review decks.

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | the five leaf cells. `lirmac_bitcell`, `lirmac_comp` and `lirmac_trim` are drawn by hand with each size's reason beside its device; the arrays `lirmac_prech` and `lirmac_thresh` are generated by `tools/gen_prech.py` and `tools/gen_thresh.py` |
| `spice/` | hand-written levels above: `lirmac_column.spice`, `lirmac_ctrl.spice`, `lirmac.spice` (the macro) |
| `benches/` | ngspice decks and command benches; `column.sp`, `power.sp` and `kickback.sp` are written by `benches/column_check.py`, which also judges the column run |
| `signoff/` | `lirmac.toml` (kind models), `lirmac.limits.toml` (the locked copy), `pending` |
| `tests/` | the project's own tests of its measurement code, with inputs in `tests/cases/` |
| `doc/` | review table, design notes, block notes |
