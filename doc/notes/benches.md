# Benches

Each bench is a plain ngspice deck or a short Python command that signoff runs at its corners. This note keeps what each one does, so the decks themselves start with their title line alone.

## inl.sp

lirmac inl: column transfer, SUM - REF before the strobe for N = 0..16 at T = 8

```
Schematic with estimated wire loads. SUM and REF are loaded by the real
comparator (INP = REF, INN = SUM) and its trim (mid code 16, TEST = 0),
clocked as in the macro. 34 cycles of 20 ns, in the plan's phase order:
   cycles  0..16  the IN set: all weights 1, RWL[i] on for i < N, N = cycle
   cycles 17..33  the W set: all RWL on, weights cleared one row a cycle
                  through the write port, N = 33 - cycle
Each cycle, from its CLK rise t_c = tc0 + 20 ns * c:
   +0.0 PHS opens, +0.3 PHB opens, +0.6 RWL / TE3 / TEH rise (T = 8),
   +9.9 SUM - REF measured, +10.0 strobe (CLKC), +11.0 RWL / TE fall,
   +11.3 PHB, +11.6 PHS closes, +12.0 CLKC falls; write window +13..+16.
Every pin through 200 ohm with 100 ps edges; VDD through 1 ohm; VCM from
{vcm} through 500 ohm. The values go to inl_data.txt in the run folder,
one line "set N volts" each; benches/inl_fit.py fits and prints.
```

## noise.sp

lirmac_comp input-referred noise, an estimate from .noise

```
The comparator integrates its input pair's drain current on the Di nodes
from the strobe until the Di' inverters trip (t_int); an integrator over
t_int has a noise bandwidth of 1 / (2 t_int).  So:
  1. copy A (comparator + trim at mid code 16) runs one strobe at the trip:
     t_int = CLKC 50 % to DIP' 50 %, and the Di voltage there;
  2. copy B is frozen at the integration point: CLKC high (tail on, Di
     precharge off), DIP and DIN held at the mean of VDD and that Di voltage
     by sources whose currents are read out (1 kV/A) as the output;
  3. .noise from copy B's INP, integrated from 1 kHz to 1 / (2 t_int).
The Di' inverters' and latch's own noise (divided by the gain before them)
and the column's kT/C on SUM and REF are not in this figure.
ngspice's devices are silent in transient: this is an estimate from .noise.
```

## review_r2k.sp

lirmac review R2: the read stack against the BP keeper (DC)

```
One bit cell storing Q = 1 (held by its own write port: WWL = BL = VDD,
BLB = 0) with RWL on, and the precharge network with PHB off, share one
forced plate voltage BPX swept from 0 to VDD. i(vstk) is the read stack's
pull-down; the keeper's pull-up (its gate from the real inverter of BP) is
read from its own device, because -i(vkp) also carries the strong hold,
which DC enables at once. The plan asks the stack to win at least 4:1 at
sf, -40 C, 1.0 V.
Figures: r2k_istack_ua (stack at BPX = VDD/2), r2k_ikeep_max_ua (the
keeper's largest current anywhere on the sweep), r2k_ratio = their ratio,
r2k_ihold_max_ua (the strong hold's largest current, were it enabled) and
r2k_pullup_max_ua (all of prech's pull-up on the plate).
```

## review_r2.sp

lirmac review R2: unselected plates held at VDD, W = 0x00FF, IN = 0xFFFF, T = 8

```
Rows 0..7 store 1, rows 8..15 store 0 (written through the write port),
every RWL on for three cycles: plates 8..15 are unselected with their read
stack's upper device on, the leaky case at ff and fs, 125 C. The first
cycle follows the writes (the stack's middle node starts at 0: the largest
charge-sharing dip). Figures:
   r2_droop_mv        VDD - V(BP[i]) at the strobe, worst of rows 8..15
                      and the three cycles (the plan: within 5 mV)
   r2_droop_settle_mv the same, worst from 4 ns after the plates move
                      to the strobe
   r2_sum_ref_mv      SUM - REF before the last strobe (N = 8, T = 8:
                      +0.5 step)
Pins through 200 ohm with 100 ps edges, VDD through 1 ohm, VCM through 500.
```

## review_r3.sp

lirmac review R3: plate release, SUM - REF at the ends of the range, precharge PMOS x1 and x3

```
The column is drawn out here (its cells, capacitors, prech, thresh and the
same wire loads as spice/lirmac_column.spice) so that a second and third
plate-precharge PMOS (0.5/0.13 um, as in lirmac_prech) can join each BP:
their gates (PHBBX) sit at VDD for cycles 0..3 and follow PHBB from the
precharge before cycle 4, so cycles 4..7 repeat 0..3 with the precharge
PMOS three times as wide. All weights 1 (written at 2..5 ns).
   cycle 0 and 4: N = 16, T = 15  ideal SUM - REF = -0.5 step
   cycle 1 and 5: N = 15, T = 15                   +0.5 step
   cycle 2 and 6: N = 1,  T = 0                    -0.5 step
   cycle 3 and 7: N = 0,  T = 0                    +0.5 step
Figures: r3_step_mv (the step from the two pairs), r3_dev_mv and r3w_dev_mv
(largest |SUM - REF -+ 0.5 step|, normal and wide PMOS; the plan: 0.3 mV),
r3_shift_mv (largest change of SUM - REF with the wide PMOS; < 0.2 mV).
Pins through 200 ohm (a shared net of k rows through 200/k ohm), 100 ps
edges; VDD through 1 ohm; VCM through 500 ohm.
```

## review_r4.sp

lirmac review R4: a 10 mV VDD step during evaluate, SUM - REF before the strobe

```
All weights 1 (written at 2..5 ns). Six cycles in pairs, the second of each
pair with VDD stepped up 10 mV at 5.0 ns after CLK rise (4.4 ns after the
plates move, 4.9 ns before the strobe; it returns in the precharge):
   cycles 0, 1: N = 8,  T = 8   (at threshold: 16 Cu on VDD, 15.5 on VSS)
   cycles 2, 3: N = 0,  T = 0   (16.5 Cu on VDD)
   cycles 4, 5: N = 16, T = 15  (15.5 Cu on VDD)
Figures: r4_shift_mv = largest |SUM - REF with the step - without| (the
plan: < 0.3 mV), and r4_shift_thr_mv at N = 8, T = 8 alone.
Pins through 200 ohm (k rows on one net through 200/k), 100 ps edges;
VDD through 1 ohm, VCM through 500 ohm.
```

## review_r7.sp

lirmac review R7: SUM - REF at threshold under capacitor (and device) mismatch

```
Run with samples (signoff sim ... review_r7 --corner ss --samples N): each
sample draws the kit's mismatch of every cap_cmim and MOS. All weights 1;
T = 15; cycle 0: N = 16 (ideal -0.5 step), cycle 1: N = 15 (+0.5 step).
Figures: r7_mid_mv = the pair's mean, SUM - REF at threshold (its sigma
over the samples is the line of the half-step budget; the plan expects
about 0.4 mV at ss, 1.0 V), r7_step_mv = the pair's difference.
Pins through 200 ohm (k rows on one net through 200/k), 100 ps edges;
VDD through 1 ohm, VCM through 500 ohm.
```

## review_kickw0.sp

lirmac review: strobe kickback with selected plates whose weight is 0

```
The hold PMOS in prech ties a plate to VDD only while its row is not
selected (RWL[i] = 0). A selected row whose cell stores 0 (IN = 1, W = 0)
was held by the keeper alone (about 38 kohm near VDD); since design note
K5 the strong hold takes it once the plates have settled. This deck sets
the same count, N = 8, both ways and reads the strobe's kick on SUM - REF:
   float  W = 0x00FF, IN = 0xFFFF: rows 8..15 selected with weight 0, on
          the strong hold through the strobe (cycles 1 and 2: T = 7 and
          T = 8)
   held   W = 0xFFFF, IN = 0x00FF: rows 8..15 not selected, on the hold
          PMOS (cycles 6 and 7: T = 7 and T = 8)
Cycles 0 and 5 follow a write slot and are not read. For each read cycle:
d0 = V(REF) - V(SUM) at the strobe (CLKC's source rises), and the largest
|V(REF) - V(SUM) - d0| from the strobe to the decision (|OUTP - OUTN|
rising through VDD/2), as the kickback bench reads it. Figures:
   kick_float_mv  worst excursion of the float cycles
   kick_held_mv   worst excursion of the held cycles
   d0_float_mv, d0_held_mv  d0 of the T = 8 cycle (-0.5 step; N = T)
A cycle with no decision in 9.5 ns gives no figure (the run fails).
Real lirmac_comp and lirmac_trim on SUM/REF (trim code 16, TEST = 0).
Pins through 200 ohm with 100 ps edges (the eight RWL of a group share one
source through 25 ohm, eight 200 ohm in parallel), VDD through 1 ohm, VCM
through 500 ohm. Phases as review_r2: PHS opens at the cycle start, PHB
0.3 ns later, RWL and TE 0.6 ns after the start, strobe at 10 ns.
```

## column_check.py

```
The main-function sequence of the lirmac macro, its decks and its check.

One module holds the sequence, so the decks that drive it and the check that
judges it cannot drift apart:

  python3 benches/column_check.py decks     writes benches/column.sp,
                                            benches/column_trimmed.sp,
                                            benches/power.sp,
                                            benches/kickback.sp and
                                            benches/ctrl.sp
  python3 benches/column_check.py [LOG]     the column bench's post script:
                                            reads run.log (default
                                            $SIGNOFF_DIR/run.log) and prints
                                            errors, margin_mv, fallbacks,
                                            decisions

The sequence (the plan, section 4; 20 ns slots, CLK 50 % duty):
  a warm-up cycle; a mixed weight pattern written row by row; its one-hot
  readback (IN = one row, T = 0, so DOUT = W[row]); the whole pattern
  against T = N and N - 1; 0x00FF written and read at N = 8, 4, 0; all ones
  written (eight rows a write slot); then 64 decisions back to back at 50 MS/s: every N in 0..16
  against T = N and T = N - 1 (0 <= T <= 15), each one preceded by the
  full-scale excursion of the other sign (N = 16, T = 0 before an expected
  0; N = 0, T = 15 before an expected 1). With W = 0x00FF, IN 0xFF00 at
  T = 15 is followed by IN 0xFFFF at T = 8 (review P1). Writes take their
  own slots with CLK held low, so no decision is pending. IN and THR reach
  their new levels 1.0 ns after CLK rise (t_V), the latest the pin contract
  allows (review P4). CLK's PWL carries flat points every 0.2 ns for 3 ns
  after each fall, breakpoints that keep the solver's step short through
  the decision (design note L12).

The deck echoes, for each judged cycle, one line
  cyc K N T VREF VSUM DOUT_EARLY DOUT_LATE FB_MAX VDD
VREF, VSUM at the strobe (the CLK pin's fall), DOUT at CLK fall + 2.5 ns (the
valid time of the plan, section 2) and just before the next strobe, the
fallback node's highest level in the cycle. The check expects DOUT = 1
exactly when N >= T + 1; a wrong sample at either time, or a fallback, is an
error. The margin is V(REF) - V(SUM) at the strobe, signed so that it is
positive on the right side.

The kickback deck: all ones written, N = T and T + 1 for T = 0, 8, 15,
then rows 8..15 cleared (a write slot writes only the rows that change)
and the pairs IN = 0xFFFF at T = 8 and 7, IN = 0xFF00 and 0xFF01 at T = 0,
whose selected rows 8..15 store 0 (review_kickw0's case and its T = 0
pair). For each judged cycle it takes the largest |V(REF) - V(SUM) - d0|
from CLK fall to the decision (|OUTP - OUTN| through VDD/2), d0 being
V(REF) - V(SUM) at CLK fall. Figures: kickback_mv (the worst cycle; the
kickback row), kick_w0_mv (the worst cycle with a selected row storing 0),
atten_pct and kick_even_mv (the part of each pair at the decision that
follows d0's sign, in % of |d0|, and the part that does not), kick_cm_mv
(the largest move of (V(REF) + V(SUM)) / 2). A cycle with no decision in
9.5 ns gives no figure.
```

## comp_lib.py

```
Shared measurement code of the comparator benches (offset, offset_raw, delay).

One ngspice run is one strobe of lirmac_comp with its lirmac_trim: the
comparator starts in reset (CLKC = 0, a defined state, so the operating point
is the reset state), CLKC rises through 200 ohm with a 100 ps edge, and the
run reports which output fell.  Every search (trim code, trip point) is done
here in Python on those single decisions, with one mismatch draw held by the
seed in the header: a run changes only .param values, never the device list,
so every run of one sample draws the same devices.

Sign conventions (the macro's):  decision +1 means OUTN fell (V(INP) > V(INN)
as the comparator sees it), -1 means OUTP fell.  The offset is the input
V(INP) - V(INN) at the trip point: the comparator decides +1 above it.
```

## delay.py

```
Clock-to-output delay of lirmac_comp with its lirmac_trim.

At each trim code (0, 15, 31) the trip point is found first by bisection
(it moves with the code), then one strobe at 1 mV above it and one at 1 mV
below: the delay is CLKC's 50 % rise to the 50 % fall of the output that
falls (OUTN above the trip, OUTP below).  Inputs VCM +- dv/2 through 500 ohm
with 700 fF each (the column), CLKC through 200 ohm with a 100 ps edge, 10 fF
and a kit-sized inverter input on each output (comp_lib.strobe_deck).
Prints delay_ns (the worst) and each part; exits non-zero on any failed
simulation or missing measure.
```

## offset.py

```
Offset of lirmac_comp with its lirmac_trim, on one mismatch sample.

    python3 benches/offset.py trimmed [--walk] [--planted-mv X]
        the 5-bit trim search in TEST at 1.2 V and 27 C (the die's own process
        corner, this sample), then with TEST off and that code the offset by
        bisection at the run's supply and temperature. --walk (make walk)
        adds the offset at 1.2 V, 27 C with that code (the trim point), the
        walk from it, the step at the run's point (offset at code + 1 less
        offset at code; code - 1 at code 31), the same step at the trim
        point, and their ratio, the trim's weight at the run's point.
    python3 benches/offset.py raw
        the signed offset at mid code 16 (10000: the MSB alone), TEST off.
    python3 benches/offset.py codes
        the offset at every code, TEST off (the trim's transfer; not a row).

Every run is one ngspice strobe built from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST with only .temp and vdd changed, so all runs of one
invocation draw the same devices (the header's seed); with --walk the
offset at 1.2 V, 27 C is measured in both phases and printed with their
difference.
A latch still balanced at the end of its run near the trip is stepped
out by 1, 2, 4 and 8 resolutions on each side until it decides, and the
trip is the middle of the two clear points (design note C3).
--planted-mv adds a bench-only source of X mV in series with the
comparator's INP, after the TEST short, so the search sees it.
Exits non-zero on any failed simulation or missing result.
```

## inl_fit.py

```
Column transfer of the inl bench: best-fit line, INL and gain.

benches/inl.sp writes inl_data.txt in its run folder, one line per count:

    in N VOLTS     the IN set (all weights 1, N rows selected by RWL)
    w  N VOLTS     the W set (all RWL on, N weights 1)

VOLTS is V(SUM) - V(REF) just before the strobe, N = 0..16, threshold T = 8,
so the ideal is (T + 0.5 - N) * step. For each set a least-squares line is
fitted over the 17 counts; its INL is the largest distance from the line in
LSB of the fitted step. Printed, as `name = value`:

    inl_lsb          worst INL of the two sets (the inl row)
    gain_mv          smaller fitted step of the two sets, mV
    gain_in_mv, gain_w_mv           each set's fitted step, mV
    step01_in_mv, step01_w_mv, step1516_in_mv, step1516_w_mv   end steps, mV
    gain_match_pct   largest |W / IN - 1| of the end steps N 0->1 and 15->16
    mid_mv           the fitted line at N = T + 0.5, worst of the sets, mV

Usage: python3 benches/inl_fit.py [FILE]   (default $SIGNOFF_DIR/inl_data.txt)
Exits non-zero on a missing, short, duplicated or garbled file.
```

## ctrl.sp

lirmac ctrl: phase gaps, PHE against t_V and the fallback time

```
Written by benches/column_check.py. The macro runs a warm-up cycle, a write
of all ones and three decisions (N = 16, T = 15; N = 0, T = 0; N = 8,
T = 7), with IN and THR at their new levels at t_V. A second lirmac_ctrl,
its OUTP and OUTN held at VDD, never sees a decision and ends each cycle by
its fallback. Figures (lowest of the three cycles, ns): phe_margin_ns (PHE's
rise less CLK rise + 1.0 ns; row pin_contract), phs_phb_ns, phb_phe_ns,
phe_phb_ns, phb_phs_ns, phs_clkc_ns, fallback_ns (the copy's fallback after
CLK fall), and errors: DOUT read at CLK fall + 2.5 ns against N >= T + 1
(row ctrl_function).
```

## model.tcl

```
Characterises the blocks at the run's corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (Tcl procedures in model_lib.tcl), then runs the
real-number model (model/lirmac_model.sv) in Icarus:
  trip point at codes 16 and 0 (step), and in TEST at 16 (pedestal);
  delay at 3 and 10 mV beyond the trip, both signs: t0 and tau of
    t0 + tau ln(1 V / |v|) (fitted); at 1 and 100 mV (predicted);
  .noise at the integration point (an estimate, as noise.sp);
  a short column deck, N = T and T + 1 at T = 0, 8, 15: gain and offset.
Figures: delay_error_pct (the model's delay at 1 mV against the
transistors', worst sign; row model_delay), errors (the model's decisions,
every N against T = N and N - 1, trip point at +5 and -5 mV, with noise;
row model_function), and every parameter above.
```
