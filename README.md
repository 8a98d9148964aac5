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
 | lirmac_ctrl (kit standard cells): no input latch; |  |        | lirmac_trim:     |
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
one count moves SUM by VDD Cu / Ctot, about 28.1 mV at 1.0 V (inl bench at ss in the CI run of 40ddcad;
the comparator and trim extracted, the column schematic).

## Results

Figures of `signoff run signoff/lirmac.toml` in the CI run of commit 40ddcad on 2026-12-26
(`.ci/run` on a clean clone with an empty HOME, every corner of the locked limits). The comparator
and trim are extracted from their layouts (Magic, capacitance only); everything else is schematic
with estimated wire loads and junction areas on every MOS. The datasheet (`doc/datasheet.md`)
gives every corner and the main curves.

| row (the specification) | limit | figure | where | view | status |
|---|---|---|---|---|---|
| function_tt: 64 operations at 50 MS/s, tt | 0 errors | 0 errors of 88 decisions, no fallback, worst margin 16.67 mV | column bench, tt, 1.2 V, 27 C | comparator and trim extracted, the rest schematic | met |
| function: the same at every corner | 0 errors | 0 errors at tt, ss, ff, sf, fs (margins 16.67, 13.97, 18.08, 13.87, 18.30 mV; no fallback) | column bench | comparator and trim extracted, the rest schematic | met |
| offset_trimmed: after the 1.2 V, 27 C trim, 10 seeds | <= 5 mV | 2.039 mV worst of 120 (ss, 1.0 V, -40 C, sample 4) | offset bench, tt/ss/ff x 1.0/1.32 V x -40/125 C | extracted | met |
| delay: 1 mV into 10 fF, ss, 1.0 V | <= 2 ns | 1.796 ns at -40 C, 1.587 ns at 125 C | delay bench, codes 0, 15, 31, both signs | extracted | met |
| kickback: differential, on SUM - REF, ff | <= 1.5 mV | 1.322 mV at -40 C, 1.106 mV at 125 C, both in cycles where selected rows store 0 | kickback bench | comparator and trim extracted, the rest schematic | met |
| inl: counts 0 to 16 | <= 0.15 LSB | 0.00093 LSB worst (sf); gain 27.86 (sf) to 36.80 mV (fs) a count | inl bench, every corner | comparator and trim extracted as the load, the rest schematic | met |
| power: column, comparator, control, VCM, tt, 1.2 V, 50 MS/s, mean over the power bench's sequence | <= 100 uW | 92.59 uW: control logic 46.84, column, comparator and trim 45.75, VCM 0.008 | power bench, 64 decisions, all ones stored | comparator and trim extracted, the rest schematic | met |
| model_delay: model against transistors at 1 mV | within 20 % | 0.44 % worst (ss) | model bench, every corner | model on extracted parameters | met |
| trim_residual: ten seeds at 1.2 V, 27 C | <= 1 step | 0.446 step worst (seed 1) | trim bench: sequencer RTL under d_cosim with the transistors | extracted | met |
| noise (stretch): estimate from .noise | <= 1 mV rms | 0.210 mV rms worst (ff) | noise bench, every corner, input pair only | extracted | met |
| offset_sigma (stretch): before trim, 30 seeds | < 6 mV | 2.946 mV (200 seeds in the sigma record: 2.704 mV) | offset_raw bench, tt | extracted | met |
| sequencer_bench | 0 failures | 0 of 1000 dies | Icarus, on the model | RTL | met |
| sequencer_reset | 0 unknown | 0 | Icarus | RTL | met |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, >= 0, >= 0 | 0 violations, 0.418 ns, 0.141 ns (5 % derate) | stock OpenROAD flow | routed sequencer | met |

The trim covers -16.16 to +15.39 mV at tt, 1.2 V, 27 C (1.018 mV a code), +-4 design sigma of the
raw offset. Its weight walks from 0.53 to 1.36 of its trim-point value over supply and
temperature, so the model's yield record puts 4.0e-4 of comparators over 5 mV somewhere in the
range, against the plan's 1e-4 (`doc/records.md`, `signoff/pending`).

The project adds three rows of its own: pin_contract (PHE 0.245 ns after t_V at ff, 1.32 V,
-40 C), ctrl_function (the control bench's three decisions) and model_function (the model's
main function at every corner, with the trip point at +-5 mV). Four planted faults are caught:
the THR bus reversed (ctrl_function), the threshold array's half unit drawn as a full unit
(model_function, through the characterised column offset), a sequencer deciding each bit by
one strobe (sequencer_bench), and one finger of the input pair wired to the other side (LVS,
in `signoff/lirmac_core.toml`).

Rows that are not met, and the project's own open items, are listed in `signoff/pending`, which
CI prints. The drawn cells are signed off on their own by `signoff run signoff/lirmac_core.toml`:
DRC with the kit's KLayout deck, LVS, extraction, the comparator's delay row, the LU.b row and
the layout fault. The project's own script `layout/lub.py` measures LU.b as the specification's
Rules section writes it, the largest distance from any point of an N+ area outside an n-well to
the nearest substrate tie, and the row lub holds both drawn cells to 20 um. The wide-line spacing
rules (the kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR) are signoff's drc, which runs the kit's
KLayout deck on both cells; its log (`build/signoff/lirmac_core/drc/back.log`) lists each of them
as executed, with no violation.

No block of lirmac has a feedback amplifier or a self-biased bias, so no stability or start-up row
applies. VCM comes from outside the macro, the comparator is a clocked latch with no standing
bias, and the bit cells, plate keepers and control latches are static CMOS bistables.

| cell | size | DRC | LVS |
|---|---|---|---|
| lirmac_comp | 17.80 x 48.24 um | no violation | 29 devices, 9 ports match |
| lirmac_trim | 49.55 x 11.63 um | no violation | 36 devices, 12 ports match |

The comparator's input pair and the latch's NMOS pair, its tail switches and its PMOS pair are
cross-quads; `make layout` prints each matched pair's centroid distance into
`build/layout/lirmac_comp.log` (zero for each of them), and `doc/notes/layout.md` gives their
finger orders.

![lirmac_comp](doc/lirmac_comp_layout.png) ![lirmac_trim](doc/lirmac_trim_layout.png)

The review table is `doc/design_review.rst`, the design failures met are in
`doc/design-notes.md`, each block's record of runs is in `doc/notes/`, and the records run
outside CI (crossings, the trimmed column under mismatch, the sigma, walk and yield records of
the one-time trim) are in `doc/records.md`.

## Set-up

The project needs the tools of this machine kind (ngspice 45, xschem, Magic, netgen, KLayout,
Icarus Verilog, Yosys and OpenROAD with its flow under `FLOW_HOME`, the IHP SG13G2 kit under
`PDK_ROOT`, Tcl 8.6, Python 3 with its venv module) and **`signoff`**, the project's
sign-off tool, which runs the benches at every corner of the locked limits and judges each
figure. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

    make column     # the main job: the whole macro on transistors at the typical corner
    make test       # what CI runs: own tests, signoff run on each configuration, the pending list

Both work with an empty HOME and a PATH of `/usr/local/bin:/usr/bin:/bin`. The Python packages
(numpy, pytest, klayout, and matplotlib for the curves) go into a virtual environment,
`build/venv`, which make builds once (`make venv`) and puts first on PATH for every recipe, so
the system Python is never asked to install anything. `make test` builds the netlists and
layouts first, and draws the datasheet's curves into `build/plots` at its end. In the CI run of commit 40ddcad (a clean clone with an empty
HOME, 8 cores) it took 54 min 32 s of wall time and 347.2 CPU-minutes, over the budget of 30
minutes and 180 CPU-minutes (listed in `signoff/pending` as ci_budget); `.ci/run` prints both at
its end. `make check` runs the project's own
tests alone (under a minute). Other targets:

| target | what |
|---|---|
| `make netlist` | the xschem leaf cells into `build/xschem/` |
| `make layout` | the Magic Tcl scripts into `build/layout/` |
| `make plots` | the layout pictures in `doc/` from the built GDS |
| `make review` | the design-review decks |
| `make crossings`, `make mismatch-column`, `make walk` | the records run outside CI (configurations in `records/`) |
| `make sigma` | the raw offset before trim on 200 fixed seeds at tt and ss, with each sigma's 95 % upper bound |
| `make yield` | the model's yield record on the walk and sigma records |
| `make datasheet-plots` | the datasheet's curves in `doc/` from the last `signoff run` and `make trim-transfer` |
| `make model-records` | the model's long runs (every N against every T, a random sequence) on parameters characterised at tt and ss |
| `make trim-transfer` | the trip point at every trim code, tt |
| `make ctrl` | the control logic's bench at the corners of `doc/notes/ctrl.md` |

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | the five leaf cells. `lirmac_bitcell`, `lirmac_comp` and `lirmac_trim` are drawn by hand with each size's reason beside its device; the arrays `lirmac_prech` and `lirmac_thresh` are generated by `tools/gen_prech.py` and `tools/gen_thresh.py` |
| `spice/` | hand-written levels above: `lirmac_column.spice`, `lirmac_ctrl.spice`, `lirmac.spice` (the macro) |
| `layout/` | one Magic Tcl script for each drawn cell, and `plot.py` (KLayout) for its picture |
| `benches/` | ngspice decks and command benches; `column.sp`, `column_trimmed.sp`, `power.sp`, `kickback.sp` and `ctrl.sp` are written by `benches/column_check.py`, which also judges the column runs; `model.tcl` characterises the blocks and runs the model |
| `model/` | the real-number SystemVerilog model of the column and comparator, its bench, its records and the yield bench |
| `rtl/` | the trim sequencer, `lirmac_trimseq.sv` |
| `tb/` | the sequencer's self-checking bench on the model and its reset test, with their Tcl drivers |
| `flow/` | the sequencer through the kit's stock OpenROAD flow (`flow.tcl`), its constraints and timing script |
| `trim/` | the production trim (`production_trim.tcl`) and its bench |
| `tools/` | generators of the two array schematics, and `plot_datasheet.py`, which draws the datasheet's curves from a signoff run |
| `signoff/` | `lirmac.toml` (kind models), `lirmac_core.toml` (kind analog, the drawn cells), `lirmac.limits.toml` (the locked copy), `pending` |
| `records/` | configurations of the records run outside CI, and the Tcl that sums the sigma and yield records |
| `tests/` | the project's own tests of its measurement code (pytest and tcltest), inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, review table, design notes, block notes, records, curves and layout pictures |
