# lirmac datasheet

lirmac is a hard macro for an edge inference accelerator on IHP SG13G2 sg13_lv devices. It holds
one 16-row binary compute-in-memory column and decides each 20 ns cycle

    DOUT = 1  when  N = popcount(IN & W) >= T + 1,   T = THR[3:0] in 0..15,

that is N > T + 0.5, with half a count of margin either side. Each row is an 8T bit cell whose
read stack drives the bottom plate of one 20 fF cap_cmim unit, and the top plates form the
summing line SUM. A threshold array of 1, 2, 4 and 8 units and a half unit, set by THR, moves SUM the
other way, so SUM sits at the common-mode input VCM exactly at threshold. A replica line REF
copies SUM's capacitance and plate drives. A double-tail comparator (Jeon and Kim, "A Low-offset
High-speed Double-tail Dual-rail Dynamic Latched Comparator", section 3) compares REF with SUM,
and a 5-bit capacitive trim on its Di nodes cancels its offset. The trim code is found once, in
test mode at 1.2 V and 27 C, by the trim sequencer (synthesised logic placed beside the
macro), and holds from 1.0 to 1.32 V and from -40 to 125 C.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.0 to 1.32 V |
| VCM | analog input | common-mode reference, 0.7 V at every supply; precharges SUM and REF |
| CLK | input | 50 MHz, 50 % duty; the decision is strobed at its fall |
| IN[15:0] | input | input bits, one a row |
| THR[3:0] | input | threshold T |
| WWL[15:0], WD, WE | input | write: WWL[i] with WE writes WD into row i |
| TRIM[4:0] | input | trim code, from fuses or from the trim sequencer in test |
| TEST | input | test mode: the comparator's inputs are shorted and the plates stay still |
| DOUT | output | the decision, 10 fF load |

## Timing

| parameter | value |
|---|---|
| cycle | 20 ns (50 MS/s), CLK 50 % duty |
| IN, THR valid (t_V) | from CLK rise + 1.0 ns to the next CLK rise (setup -1.0 ns, hold 0 against CLK rise) |
| PHE, and with it every plate | moves after t_V at every corner, so each plate moves once a cycle |
| DOUT valid | from CLK fall + 2.5 ns to the next decision |
| write | WWL[i] and WE while CLK is low with no decision pending |
| TEST, TRIM | change at CLK rise, or while CLK is low with no decision pending, and TEST stays high through a test sequence |
| fallback | if the comparator has not decided, the cycle ends 3.55 to 3.74 ns after CLK fall at ss, 1.0 V (1.24 ns at ff, 1.32 V, -40 C) |

IN and THR are launched by the host's registers at CLK rise. The macro has no input latch.

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| VDD | 1.0 V | 1.2 V | 1.32 V |
| junction temperature | -40 C | 27 C | 125 C |
| VCM | | 0.7 V | |
| clock | | 50 MHz | |
| process corners | ss, sf | tt | ff, fs |

## Trim procedure

The trim sequencer (`rtl/lirmac_trimseq.sv`) runs in test mode at 1.2 V and 27 C. It raises TEST,
which shorts the comparator's inputs and switches in a half-step pedestal, and searches the code
from the MSB. Each trial bit is kept when the majority of 31 strobes gives DOUT = 1 (the vote
stops once 16 agree). At the end the codes either side of the boundary are checked with 93
strobes each and the code is corrected by one step where a check disagrees, up to three times.
A search that ends at code 0 or 31 without a sign change raises the saturation flag. The code is
then presented on its own outputs with done, for fuse programming. The sequencer reads DOUT one
clock after each strobe, so the first strobe after a change of TRIM is not counted.

| sequencer port | direction | function |
|---|---|---|
| clk | input | the macro's CLK in test |
| rst_n | input | asynchronous reset, active low |
| start | input | begins a search |
| dout | input | the macro's DOUT |
| test | output | the macro's TEST, high from start to done |
| trim[4:0] | output | the macro's TRIM during the search, the result once done |
| code[4:0] | output | the code for fuse programming, valid while done |
| done | output | the search has ended |
| saturated | output | the offset lies outside the trim range |

The production procedure (`trim/production_trim.tcl`) drives the sequencer against the
transistors and measures the residual offset with TEST off.

## Characteristics

Figures of `signoff run signoff/lirmac.toml` in the CI run of commit 40ddcad (`.ci/run` on a
clean clone with an empty HOME; every row met). The comparator and trim are extracted from their
layouts (Magic, capacitance only); the column and the control logic are schematic with estimated
wire loads and junction areas on every MOS. The corners are tt (1.2 V, 27 C), ss (1.0 V, -40 C),
ff (1.32 V, 125 C), sf (1.0 V, -40 C) and fs (1.32 V, 125 C).

| row | limit | tt | ss | ff | sf | fs | view |
|---|---|---|---|---|---|---|---|
| function: decision errors, 88 decisions at 50 MS/s (worst margin) | 0 | 0 (16.67 mV) | 0 (13.97 mV) | 0 (18.08 mV) | 0 (13.87 mV) | 0 (18.30 mV) | comparator and trim extracted, the rest schematic |
| offset_trimmed: after the 1.2 V, 27 C trim, 10 seeds at 1.0 and 1.32 V, -40 and 125 C | <= 5 mV | 1.863 mV | 2.039 mV | 1.863 mV | | | extracted |
| delay: 1 mV into 10 fF, 1.0 V, at -40 / 125 C | <= 2 ns | | 1.796 / 1.587 ns | | | | extracted |
| kickback: differential, on SUM - REF, at -40 / 125 C, with cycles where selected rows store 0 | <= 1.5 mV | | | 1.322 / 1.106 mV | | | comparator and trim extracted, the rest schematic |
| inl: counts 0 to 16 at T = 8 | <= 0.15 LSB | 0.0008 | 0.0008 | 0.0006 | 0.0009 | 0.0005 | comparator and trim extracted as the load, the rest schematic |
| column gain (one count) | | 33.46 mV | 28.06 mV | 36.49 mV | 27.86 mV | 36.80 mV | as inl |
| power: column, comparator, trim, control and VCM, mean over the power bench's 64 decisions with all ones stored, 50 MS/s | <= 100 uW | 92.59 uW | | | | | comparator and trim extracted, the rest schematic |
| model_delay: model against transistors at 1 mV | <= 20 % | 0.16 % | 0.44 % | 0.35 % | 0.17 % | 0.37 % | model, on extracted parameters |
| trim_residual: production trim, ten seeds, 1.2 V, 27 C | <= 1 step | 0.446 step | | | | | extracted, sequencer RTL |
| noise (stretch): estimate from .noise | <= 1 mV rms | 0.146 | 0.105 | 0.210 | 0.113 | 0.192 | extracted, input pair only |
| offset_sigma (stretch): before trim, 30 seeds | < 6 mV | 2.946 mV | | | | | extracted |
| sequencer_bench: 1000 dies on the model | 0 failures | 0 | | | | | RTL and model |
| sequencer_reset: unknown outputs after reset | 0 | 0 | | | | | RTL |
| flow_violations: routing | 0 | 0 | | | | | stock OpenROAD flow |
| flow_slack_slow / flow_slack_fast, 5 % derate | >= 0 ns | 0.418 / 0.141 ns | | | | | routed sequencer |
| pin_contract (own row): PHE after t_V, 1.32 V, -40 C | >= 0 ns | | | 0.245 ns | | | comparator and trim extracted, the rest schematic |
| ctrl_function (own row): the control bench's three decisions, 1.32 V, -40 C | 0 | | | 0 | | | as pin_contract |
| model_function (own row): the model, every N against T = N and N - 1, trip point at +-5 mV | 0 errors | 0 (11.73 mV) | 0 (9.01 mV) | 0 (13.21 mV) | 0 (8.93 mV) | 0 (13.40 mV) | model |

The power splits into 45.75 uW for the column, comparator and trim, 46.84 uW for the control
logic and 0.008 uW from VCM. Power grows with the number of plates that move each cycle. With all
ones stored and every plate moving each cycle, the total with the control logic is over 100 uW,
while the column, comparator, trim and VCM stay within the specification's 100 uW. The drawn
cells pass DRC with the kit's KLayout deck and LVS (`signoff run signoff/lirmac_core.toml`,
SIGNOFF PASS in the same CI run).

The offset row lists the worst of each process's forty runs. The trim residual is the worst of
ten seeds (seed 1, code 13, 0.451 mV against a 1.012 mV step). The model's margin in the last row
is the smallest noiseless distance of its comparator's input from the trip point.

## Curves

Column transfer at T = 8 and its INL at each corner (inl bench, CI run of 40ddcad):

![column transfer](plot_transfer.png)

Delay against the input beyond the trip point: the transistors at 1, 3, 10 and 100 mV, both
signs, and the model's regeneration law fitted at 3 and 10 mV (model bench, the same run). Above
about 30 mV the comparator decides faster than the law:

![delay](plot_delay.png)

Offset before trim (offset_raw, 30 seeds at tt, 1.2 V, 27 C) and after the 1.2 V, 27 C trim
(offset bench, 10 seeds at each of twelve points), the same run:

![offset](plot_offset.png)

Trim transfer at tt, 1.2 V, 27 C, nominal devices, extracted (`make trim-transfer` on commit
5eeccd0): 1.018 mV a code on average, 1.086 mV from code 15 to 16:

![trim transfer](plot_trim.png)

The curves are drawn by `make datasheet-plots` (`tools/plot_datasheet.py`) from the run folders.

## Layout

| cell | size | DRC | LVS |
|---|---|---|---|
| lirmac_comp | 17.80 x 48.24 um | no violation | match |
| lirmac_trim | 49.55 x 11.63 um | no violation | match |

The comparator's input pair and its latch pairs (the NMOS regenerating pair, its tail switches
and the PMOS pair) are drawn in common centroid as cross-quads. Every N+ area lies within
14.7 um of a substrate tie in the comparator and within 6.5 um in the trim (LU.b, the project's
own measure; the limit is 20 um).

![lirmac_comp](lirmac_comp_layout.png) ![lirmac_trim](lirmac_trim_layout.png)

## Known limits

- The trim covers -16.2 to +15.4 mV at tt, 1.2 V, 27 C (1.018 mV a code, `make trim-transfer`),
  +-4 design sigma of the raw offset (200-seed sigma 2.70 mV at tt and 2.61 mV at ss, upper
  bound 2.95 mV). A die whose raw offset lies beyond the range is flagged by the sequencer.
- The trim's weight walks from 0.53 (ss, 1.0 V, -40 C) to 1.36 (ss, 1.32 V, 125 C) of its value at
  the trim point, so a large raw offset walks with it: planted offsets of +-11.8 mV leave up to
  5.43 mV after trim (walk record). The model's yield record puts 4.0e-4 of comparators over the
  5 mV offset limit somewhere in the range, 3.2e-3 of eight-column macros, against a target of
  1e-4 (`doc/records.md`).
- The offset and noise figures cover the comparator; the column's capacitor mismatch is a line
  of its own in the design review (R7).
- No block has a feedback amplifier or a self-biased bias, so no stability or start-up figure
  applies. VCM is supplied from outside the macro, and the comparator is a clocked latch with no
  standing bias.
