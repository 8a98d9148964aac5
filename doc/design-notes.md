# lirmac design notes: the failures met, their causes and fixes

One entry a failure, newest last within each block. Every figure is from the schematic (xschem
netlists with junction areas, estimated wire loads as kit `cparasitic`) in ngspice with the kit's
models, and names its run. Longer run records are in `doc/notes/comp.md` (comparator and trim)
and `doc/notes/column.md` (column, prech, thresh, inl and the review decks).

## Comparator and trim (lirmac_comp, lirmac_trim)

**C1. The latch hung at ss, -40 C, 1.0 V.** First cut: 2 um tail, balanced Di' inverters
(P 2 um, N 0.5 um). Both Di nodes fell together to 0.3 V in 0.25 ns, the 7 mV Di split collapsed
as the pair left saturation, both Di' rose together and the outputs sat at 0.45 to 0.55 V for
over 5 ns. Cause: too little Di' skew for the latch where neither cross pair has gain. Fix: tail
0.5/0.13 (a longer integration), Di' inverters skewed to trip high (P 4 um, N 0.3 um), latch
tails 4 um, NMOS cross pair 2 um. Run: benches/delay.py at ss, 1.0 V, -40 C: 1.08 ns.

**C2. Trim bit 4 was short: 0.35 mV at code 15 to 16 against a 0.86 mV mean.** Cause: all unit
drivers were 0.3 um; as Di falls, 16 unit gates couple into bit 4's driver node and lift it, so
bit 4 switched less than 16 units. Fix: the pull-down holding each bit's node scaled with the bit
(0.3, 0.5, 1, 2, 4 um). Run: `offset.py codes`, tt, 1.2 V, 27 C: 15 to 16 is 1.10 mV, DNL +0.29
step.

**C3. (bench) A decision can stay unresolved near the trip.** In a noiseless run at ss -40 C the
latch can still be balanced at the end of the run within microvolts of the trip. Fix in the
bisection (benches/comp_lib.py): such a run counts as at the trip only if the points one tolerance
either side decide clearly both ways; otherwise the bench fails. The sigma record (200 draws at
ss, 1.0 V, -40 C, after C10) found six draws still balanced 25 uV either side of the trip at the
end of the 4.5 ns run, so each side now steps out by 1, 2, 4 and 8 tolerances until it decides,
and the trip is the middle of the two clear points; a window wider than that still fails the
bench. Those six then measured within 16 runs each.

**C4. Deeper weak inversion, tried and dropped.** An input pair of 18/0.33 or a 0.3 um tail made
the trim step smaller (0.44 mV) and the delay longer (1.66 ns at ss, -40 C) without reducing the
trim's supply dependence.

**C5. A fixed half-step pedestal could not centre the trim search.** The first trim had its
half-unit pedestal on DIN in use as well as in TEST, so it only added to the raw offset that the
search cancels; a sign search ends with a one-sided residual of 0 to 1 step (with a 1.2 mV step
and half-step DNL, up to 1.8 mV). Fix: the pedestal (one unit on DIN, a dummy on DIP) is switched
in only in TEST, with its sign chosen so that the search's one-sided residual of -1..0 step in TEST
becomes -0.5..+0.5 step in use. Run: `offset.py trimmed --planted-mv 8`, nominal devices, trimmed
at 1.2 V, 27 C: residual with TEST off +0.32 (tt, code 25), -0.33 (ss, 26), +0.40 mV (ff, 24); on
the current comparator and trim -0.235 (tt, 25), +0.015 (ss, 27), -0.205 mV (ff, 24)
(`signoff sim` of the offset bench with `--planted-mv 8`, doc/notes/comp.md).

**C6. Kickback on SUM - REF, attempt 1: 12.6 / 13.9 mV at ff, -40 / 125 C (row 1.5 mV).**
Causes (kickback deck probes): the Miller pull of the Di split through the input pair's Cgd
(attenuation 9 to 11 %); a common kick of -15 to -18 mV by the strobe that SUM's floating
unselected plates (keeper only, tau near 1 ns) turned differential; and a window that ran to the
control's XOR, one gate after the outputs split. Fix: the window ends at the comparator's own
decision (|OUTP - OUTN| through VDD/2); neutralisers MXP/MXN (10 x 1/0.13, gate on one input,
source and drain on the other side's Di); MIMs from each input to two local clock copies (CKF with
the tail's fall, CKS with the Di ramp) return the common charge; trim unit 0.2 to 0.3 um to restore
the step (the neutralisers' load had cut it to 0.57 mV). Run: `signoff sim signoff/lirmac.toml
kickback --corner ff`: 5.48 / 5.02 mV. A longer pair, a smaller tail, a cascode or a tail gated
from CKF did not help (the last made it 10.8 / 11.3 mV).

**C7. Kickback, attempt 2: 5.5 mV; unselected plates still floated.** Cause: with the keeper alone
(38 kohm) SUM looked like 430 fF to the strobe's fast kick at N = 0, against REF's 714 fF. Fix: a
hold PMOS per plate in prech, gate RWL[i], on while the row is not selected. Run: the same
command: 3.85 / 3.08 mV at -40 / 125 C. Probing SUM, REF, the tail and CKF in the same deck (ff,
-40 C) showed the rest: the tail starts to fall about 30 ps before CKF rises, and in those 50 ps
SUM moved -4.5 mV while REF moved -2.1 mV, at N = 0 and at N = 16 alike. SUM's plates sit behind
their drivers (read stack, hold PMOS, threshold inverters, tau 15 to 80 ps) while REF's replica
plates sat straight on the rails.

**C8. Kickback, attempt 3: the replica copies the plate drives.** Fix: every plate of SUM on VDD
behind 0.5 um of PMOS (hold PMOS 2 to 0.5 um, equal to the threshold driver's PMOS per unit),
every plate on VSS behind 0.3 um of NMOS (the read stack; the threshold driver's NMOS per unit
0.25 to 0.3 um), and REF's 16 + 15.5 replica plates each behind a copy of those devices, so that
the two lines see one impedance at every N and T. Run: the same command: 2.03 / 1.86 mV (1.95 /
1.87 mV in the CI run, with the third control cut); SUM and
REF now move alike (even part -0.04 mV). What is left follows the input's sign (about 10 % of
the +-19 mV input for 30 ps as the tail falls): the tail's fall reaches the inputs through the
pair's gate-source capacitances, which differ with the input, and the compensation MIMs return
only the common part. Not met after three attempts; listed in signoff/pending with this analysis.

**C9. Kickback, attempt 4: the fast MIMs move to CLKC; 1.20 / 1.07 mV extracted (row 1.5 mV).**
Cause, from a probe of the kickback deck with the extracted comparator at ff, -40 C (the N = 0 and
N = 1 cycles aligned on CLKC's mid-point and split into the part of REF - SUM that follows the
input's sign and the part that does not). The odd part peaks at 1.0 mV 60 ps after CLKC's
mid-point and settles to 0.55 mV. The even part follows the slope of the common kick, since REF
answers a fast kick a little sooner than SUM: it was -0.4 mV while the tail's fall pulled both
inputs down 3.3 mV in 30 ps, then +0.6 mV while CKF, 40 ps later, lifted them 8 mV. In the N = 0
cycle that second lobe landed on the odd peak (1.48 mV). Fix: CCP1 and CCN1 hang on CLKC, so their
kick is over before the tail falls, while the odd part is still zero; CKF's inverters MK1, MK2
go; the pull-up of CKS goes from 0.2 to 0.4 um, so that its ramp starts while the tail still falls.
Run: `signoff sim signoff/lirmac.toml kickback --corner ff`, comparator and trim extracted: 1.204
/ 1.066 mV at -40 / 125 C (from 1.527 / 1.406); kick_cm_mv 8.6 / 8.4 (from 5.4 / 4.0), as CLKC's
kick now comes before the tail's. The delay row holds at 1.916 / 1.673 ns (from 1.920 / 1.675).
Tried on the extracted netlist edited by hand, same deck at ff, -40 C, and dropped: an NMOS of
2/0.5 um from each input to CKF in place of its MIM (its channel vanishes as CKF rises and returns
charge with the input's sign), which cut the settled odd part to 0.3 mV but not its peak, CKF being
late, and doubled the common kick (1.86 mV); CKF's inverters skewed to fire earlier (1.41 to 1.52
mV); the fast MIM split between CLKC and CKF (1.40 to 1.49 mV); the MIMs on CLKC with CKS as it was
(1.31 mV). What is left is the odd peak of about 1.0 mV. A device that returns it must be on in
reset, and that load on the inputs costs column gain. The crossings record afterwards (`make crossings` on
commit 1d6bcfe, doc/records.md) found the change cut the kickback at the fast crossings and raised
it at the slow ones: 1.575 mV at ss, 1.0 V, -40 C with the MIM corner bcs (1.520 mV before) and
1.474 mV at ss_cold. The row, set at the fast corner, is met; the slow crossings are listed in
signoff/pending (kickback_slow), with no fix yet, as the kick's timing has been probed at ff alone.

**C10. The trim did not hold for the tail of the offset distribution: range +-6 mV, weight 0.48 to
1.46.** The one-time trim must reach +-4 design sigma (about +-12.4 mV) at tt and ss and keep its
weight, the step at a point over the step at 1.2 V, 27 C, within 0.75 to 1.25 at the twelve
points of the offset row. We ran each trial on a short bench outside signoff: the extracted
comparator (CI run of 08cd262) with the extracted trim netlist, its units rescaled by hand,
nominal devices, the trip point bisected to 20 uV. The weight is the step over codes 12 to 20,
the range the trip points of codes 0 and 31 at 1.2 V, 27 C, the delay is 1 mV into 10 fF at ss,
1.0 V, and the kickback is the kickback deck at ff with the same netlists.

| trial | range tt / ss (mV) | weight, lowest to highest | delay -40 / 125 C (ns) | kickback -40 / 125 C (mV) |
|---|---|---|---|---|
| as built: unit 0.3/0.13, tail 0.5 um | -6.34..+5.71 / -5.38..+4.78 | 0.478 (ss, 1.0 V, -40 C) to 1.463 (ss, 1.32 V, 125 C) | 1.916 / 1.673 | 1.204 / 1.066 |
| probe: ideal 0.5 fF units behind ideal switches | | 0.678 to 1.353 | | |
| probe: the same, no neutralisers | +-42 / +-40 | 0.688 to 1.347 | 1.236 / 1.130 | |
| probe: the same, a fixed 1/0.5 um lv or 2/0.45 um hv NMOS load on each Di | | 0.685 to 1.353, 0.688 to 1.341 | | |
| 1: unit 0.6/0.13, tail 0.8 um | -12.1..+11.5 / -10.3..+9.7 | 0.491 to 1.449 | 1.453 / 1.301 | 1.786 / 1.612 |
| 1b: unit 0.6/0.13, tail 1.0 um, half the neutralisers | -14.8..+14.1 / -12.5..+11.8 | 0.503 to 1.461 | 1.138 / 1.042 | 2.100 / 2.026 |
| 1c: unit 0.3/0.13, tail 0.8 um | | | | 1.789 / 1.615 |
| 1d: unit 0.6/0.13, tail 0.5 um | | | 2.146 / 1.852 | 1.203 / 1.077 |
| 2: unit 0.3/0.26, tail 0.6 um | -23.0..+22.4 / -20.1..+19.5 | 0.545 to 1.387 | 1.774 / 1.568 | 1.487 / 1.233 |
| 2b: unit 0.3/0.2, tail 0.55 um | -15.4..+14.9 / -13.4..+12.8 | 0.518 to 1.404 | 1.842 / 1.620 | 1.360 / 1.110 |
| 3: unit 0.15/0.4, tail 0.55 um | -22.7..+22.1 / -19.9..+19.3 | 0.577 to 1.375 | 1.822 / 1.604 | 1.360 / 1.109 |
| 3b: unit 0.15/0.3, tail 0.55 um (drawn) | -16.3..+15.7 / -14.2..+13.6 | 0.555 to 1.385 | 1.762 / 1.556 | 1.361 / 1.104 |
| 3c: unit 0.15/0.3, tail 0.6 um | -16.8..+16.2 / -14.6..+14.0 | | 1.640 / 1.458 | 1.489 / 1.234 |

Causes. The extracted 0.3/0.13 unit was mostly overlap and fringe, which load Di at every code,
and its channel, the part that switches, is near threshold with Di between VDD - 0.45 V and VDD
at 1.0 V and -40 C. A long, narrow gate puts the switched part in the channel, so the range grows
for little load (trial 3b against 1d). Even ideal linear units walk from 0.68 to 1.35: the trim
moves the Di split by dC / C, and the input pair turns that into an input offset through its
I / gm, which grows with temperature (near weak inversion) and with the tail current (with VDD).
A fixed load on Di scales the step at every point alike and leaves the walk where it was. The
kickback follows the tail current (1c against 1d), so the delay cannot be bought with the tail
beyond about 0.55 um while the kickback row holds.

Fix, as far as it goes: units of 0.15/0.3 um and a 0.55 um tail (trial 3b), drawn. The range
target is met on this bench; the delay (1.7 ns) and the weight band are not, and the walk figures
of the drawn cells are in the walk record (`doc/records.md`).

## Column (lirmac_bitcell, lirmac_prech, lirmac_thresh, lirmac_column)

**K1. The VCM switches were too weak at ss, -40 C, 1.0 V.** The first transmission gates
(N 1/0.13, P 2/0.13) measured 6.1 kohm at VCM = 0.7 V, a 4.4 ns time constant with SUM's 0.72 pF,
so about 10 % of the strobe's kick survived into the next cycle (the inl fit sat 0.24 mV off at
threshold at ss; the IN set's first step 0.6 % larger than the W set's). Fix: N 4/0.13, P 8/0.13
(1.5 kohm, 1.1 ns). Run: `signoff sim signoff/lirmac.toml inl --corner ss`: mid_mv -0.02 mV, the
two sets within 0.2 %.

**K2. (bench) The inl deck's W set was one count off.** Row 0 was cleared before the first W cycle,
so the set began at N = 15. The fit (benches/inl_fit.py) caught it: gain match 100 %, INL 0.8 LSB.
Fix: the first clearing write moved one cycle later.

**K3. (bench) `.meas` lines of a netlist are not vectors inside `.control` after `run`.** Fix:
review_r2k measures inside the control block.

**K4. (build) The netlist of a cell with a long port list lost its last ports.** xschem comments
out the top cell's `.subckt` line for the netlist and its continuation lines with it; the build
restored only the first line, so lirmac_prech (39 ports after RWL0..15 were added) was netlisted
with 23 ports and every deck failed with "too many parameters". Fix: the Makefile restores the
continuation lines too.

**K5. Kickback, attempt 5: selected rows that store 0 floated through the strobe; 1.87 / 1.80 mV
at ff, -40 / 125 C.** The kickback bench held all ones, so no selected row ever stored 0, while
review_kickw0 read 2.08 / 2.09 mV with rows 8..15 selected and storing 0. Cause: such a plate is
held by the keeper alone (about 38 kohm), since its hold PMOS is off (RWL high) and its read stack
is off (Q = 0), so SUM answers the comparator's common kick (8.6 mV) more slowly than REF, whose
replica plates sit behind 0.5 um PMOS. Bench: the kickback sequence now clears rows 8..15 after
its all-ones cycles and adds two pairs with those rows selected: IN = 0xFFFF at T = 8 and 7
(review_kickw0's case) and IN = 0xFF00, 0xFF01 at T = 0. On the design before this change it read
1.866 / 1.803 mV (`signoff sim` of the new deck on the old netlists, ff): the T = 0 pair was the
worst at -40 C, the T = 8 pair at 125 C. Fix: a strong hold on every plate in prech, a PMOS of
0.5/0.13 um (the hold PMOS's width, so REF's replica still matches) whose gate SG is a NAND of BP
and RWL[i]. It turns on only for a selected plate that stays high, and late: the NAND's pull-down
runs through a 0.15/6 um NMOS next to SG. A plate that the read stack pulls down passes VDD -
|Vtp| first, and the NAND's BP PMOS then holds SG high. REF's 16 VDD plates carry dummies of the
three strong-hold devices that touch a column plate (the PMOS and the NAND's two BP gates), off as
in an unselected row. Run: `signoff sim signoff/lirmac.toml kickback --corner ff`: 1.183 / 1.029
mV at -40 / 125 C, kick_w0_mv 1.183 / 0.980, the all-ones cycles alone 1.179 / 1.029 (from 1.204
/ 1.066); atten_pct 0.88 / 2.21, kick_cm_mv 8.64 / 8.38. The same deck with rows 1..15 selected and
storing 0 (N = 0 and 1, T = 0, a scratch copy, not committed) read 1.185 mV at -40 C with whole
copies of the strong hold on REF.
Failures on the way (scratch netlists, the new deck, not committed):
- The slow NMOS (0.15/2 um) below the RWL NMOS: SG fell within 30 ps of RWL, as charge on SG
  shared at once with that device's channel. On a plate that the stack pulled down SG reached
  0.61 V at ff, -40 C, so the strong hold fought the stack with 0.7 V on its gate. The slow device
  went next to SG.
- With the slow NMOS 0.15/2 um next to SG, at sf, -40 C, 1.0 V SG still dipped to 0.42 V on a
  falling plate. At 6 um long it stays above 0.94 V.
- Without dummies on REF the all-ones cycles rose from 1.204 to 1.280 mV at ff, -40 C: the
  strong hold and its NAND add about 1 fF to every SUM plate. A 1.1 fF cparasitic on each REF VDD
  plate gave 1.178 mV, a whole copy of the strong hold (RWL input on VSS) 1.181 mV, and the three
  devices that touch the plate 1.183 mV with half the devices, kept.

The runs above are on the comparator before design note C10. With C10's comparator and trim
(0.55 um tail, both extracted) the new deck read 1.944 / 1.785 mV without the strong hold and
1.322 / 1.106 mV with it (`signoff sim signoff/lirmac.toml kickback --corner ff` on commits
45b9e51 and 40ddcad).

The strong hold's enable is a race against the read stack, not a ratio: in DC, enabled at once, it
would beat the stack (review_r2k at sf, -40 C, 1.0 V: 52.0 uA of strong hold against 49.7 uA of
stack at VDD / 2; the keeper alone 7.46 uA, 6.7 : 1 as before). Margins from a scratch copy of the
kickback deck that also writes out BP0, BP8, their SG and RWL0 (`signoff sim` at each corner, not
committed; the column side as committed, whole copies of the strong hold on REF), BP0 in cycles 8,
10 and 11, BP8 in cycles 10 and 11:

| corner | plate pulled down: to 0.75 VDD / 0.4 VDD after RWL | its SG, lowest | SG of a plate storing 0: to 0.75 VDD after RWL / at the strobe |
|---|---|---|---|
| ff, 1.32 V, -40 C | 33 to 46 / 87 to 112 ps | 0.965 VDD | 0.28 to 0.29 ns / 0.1 mV |
| sf, 1.0 V, -40 C | 93 to 149 / 373 to 404 ps | 0.946 VDD | 0.52 to 0.56 ns / -0.3 mV |
| ss, 1.0 V, 125 C | 104 to 156 / 303 to 383 ps | 0.958 VDD | 0.82 to 0.87 ns / 8 mV |

## Control, macro and benches (lirmac_ctrl, lirmac, benches/column_check.py)

**L1. PHE fell only 0.16 ns before PHB closed** (>= 0.2 ns asked, the plan, section 4), on the
stand-alone logic bench at tt. Cause: PHE went through and3 + buf_4 after RUN fell while PHB closed
one delay after RUN through one NOR. Fix: PHB's edges taken from a later tap than PHE's (first
cut: four taps; now two taps and two buffers on PHB's path alone, see doc/notes/ctrl.md).

**L2. The fallback fired after every decision.** Cause: the fallback was CLKC and CLKC delayed; a
decision cleared RUN but CLKC falls later, so the pulse already in the chain arrived while CLKC
was high. Fix: the chain's input is CLKC & !decision; since the second cut the pulse is also cut
after every second delay cell, so a decision stops the chain within two cells.

**L3. The column deck's start failed: first its operating point, then the supply ramp.** Every
source at its full value at t = 0 gave no DC solution of the 1000-device macro at ss, -40 C. The
supplies and VCM then rose from 0 over 1 ns, which later stopped at 0.41 ns at ss, -40 C with
"timestep too small" on VDD; over 3 ns it stopped at 0.82 ns (power deck, tt) and 1.05 ns (ss)
once the logic had changed. Cause: long solver steps across the ramp while the logic's latches
settle at a supply of a few hundred mV. Fix (benches/column_check.py writes the decks): a 3 ns
ramp drawn as a staircase of 50 ps points, whose breakpoints keep the steps short there, and
10 pF of decoupling on each supply at the macro. Checked on the first 8 ns of the column deck at
all five corners, the power deck at tt and the kickback deck at ff, -40 and 125 C.

**L4. (bench) PWL times past 1 us came out non-increasing.** Cause: the deck writer printed times
with too few digits. Fix: times to the picosecond ("%.3fn").

**L5. Power of the control logic: three attempts, 93.9, 67.5, 64.0 uW; the row not met.** The
first control cut (kit latches with their own clock inverters, four dlygate4sd3 phase taps, a
six-cell fallback chain run to its end every cycle, buf_4 drivers) drew 93.9 uW at tt, 1.2 V,
50 MS/s in the macro's power bench; with the column and comparator, 128.4 uW against the 100 uW
row (the plan budgets 15 uW for control and RWL). Second cut: a NOR latch for RUN, two phase
taps, the fallback cut after every second cell, latches of one AOI gate and an inverter on two
small clock nets per group, RWL gates fed by the latch's inverted node so a row with IN = 0 does
not switch, buffers no larger than their loads: 67.5 uW (power_uw 109.2). Third cut: a fallback
chain of stacked nand4/nor4 gates that a decision stops within a stage or two (5.6 to 2.7 uW),
smaller PHS and PHBB drivers: 64.0 uW (power_uw 105.7, with the 2 um hold PMOS; in the CI run
with the 0.5 um hold, 62.4 uW and power_uw 103.1). All runs
`signoff sim signoff/lirmac.toml power --corner tt`, schematic. A per-cell split of the logic's
supply (doc/notes/ctrl.md) leaves 18 uW in the input latches' clocks (42
clock pins, sized for the 0.5 ns hold at ss), 8 uW in the latches, 6 uW on PHE's net (21 gate
inputs): resizing cannot reach the plan's 15 uW; a cheaper latch or RWL-gating architecture is
needed. Failures on the way: latch-clock NANDs of size 1 let G fall 0.50 to 0.69 ns after CLK rise
at ss, 1.0 V, past the 0.5 ns hold (reverted to nand2_2); swapping input pins to the faster side
raised the total by 2 uW and cut PHE to PHB at ff to 0.219 ns (reverted); renaming the fallback
net broke the column bench, which reads it (fb kept).

**L6. SUM rises above VDD at 1.0 V.** At N = 0, T = 15 the line sits 15.5 steps above VCM: about
1.14 V at 1.0 V, 140 mV above VDD on the PMOS side of the VCM switch. No error came of it in the
column runs at ss and sf; watched, not changed.

**L7. Simulation time of the whole macro.** With `.tran 20p` ngspice capped the step at 20 ps;
an explicit largest step of 1 ns halved the run time. About 0.7 s of CPU per simulated ns at tt:
the column deck takes about 30 minutes a corner, single-threaded.

**L8. The column deck took 40 minutes at ss, -40 C, longer than CI's whole budget.** The run's
own statistics on the first 300 ns (`rusage all`, reltol 1e-3) showed the cause: the same number
of Newton iterations as at tt (13,996 against 13,749), but 68.9 s of Sparse 1.3's factorisation
against 2.2 s at tt, as small pivots at -40 C forced it to pivot again. Fix: the column, power and
kickback decks select KLU (`.options klu`): 47 s for the same 300 ns, factorisation 1.5 s. The
whole column at ss then takes 13.2 minutes at reltol 1e-4 with 0 errors and a margin of 14.33 mV
(14.3 mV before). ngspice's default reltol (1e-3) was tried first: at tt it gave the same
decisions and a margin within 0.01 mV in a third of the time, but at ss it stopped at 536 ns
(Sparse) and 556 ns (KLU) with "timestep too small" on VDD, and on the kickback deck at ff it
moved the figure from 1.95 to 1.73 mV. reltol=3e-4 ran through 620 ns at ss; abstol 1e-10 did
too, but loosens the current balance of the floating summing line. So reltol stays 1e-4 and only
the solver changed. KLU and Sparse gave the kickback figures to the last digit (1.9527 and
1.8744 mV at ff) and the power figure within 0.05 %. All runs `signoff sim` of the named bench,
schematic.

**L9. DOUT was valid 2.62 ns after CLK fall at ss, 1.0 V, -40 C, past the 2.5 ns of the pin
contract (the plan, section 2); the column bench counted 25 errors.** Cause: the extracted
comparator decides about 0.3 ns later than the schematic one, and DOUT was five gates behind the
comparator's outputs (inverter, NOR SR latch, its other side, buffer). Fix: a NAND SR latch on
the comparator's outputs themselves (they rest high in reset), and DOUT from a second, larger
copy of q's gate, so DOUT rises one gate after OUTN falls and falls two after OUTP falls; a dummy
nand2_2 with its output held high keeps OUTP's load equal to OUTN's. From CLK fall, on a short
scratch deck of the column's first decisions, not committed (extracted comparator and trim,
`signoff sim` at each corner), DOUT rise / fall in ns:

| ctrl | ss, 1.0 V, -40 C | sf, 1.0 V, -40 C | tt, 1.2 V, 27 C | ff, 1.32 V, 125 C |
|---|---|---|---|---|
| NOR SR latch, buf_1 (before) | 2.62 (rise) | | | |
| NAND SR latch, inv_1 on qb | 2.459 / 2.278 | 1.881 / 1.738 | 1.139 / 1.062 | 0.824 / 0.773 |
| the same, CLKC from one nor2_2 without buffer | 2.445 / 2.267 | | 1.129 / 1.052 | 0.808 / 0.756 |
| NAND SR latch, DOUT a nand2_1 copy of q | 2.230 / 2.366 | 1.698 / 1.815 | | |
| NAND SR latch, DOUT a nand2_2 copy of q (kept) | 2.203 / 2.326 | 1.680 / 1.779 | 1.017 / 1.085 | 0.736 / 0.791 |

CLKC without its buffer rose 0.11 ns sooner but with a slower edge, and the comparator took
0.10 ns longer, so the clock path stayed as it was. The whole column at ss and sf with the kept
netlist: 0 errors of 87 decisions, no fallback, margin 13.96 mV at ss and 13.86 mV at sf
(`signoff sim signoff/lirmac.toml column --corner ss`, and `sf`; extracted comparator and trim).

**L10. (bench) The trimmed column on the first mismatch draw stopped at 556.9 ns** at ss,
1.0 V, -40 C with "timestep too small" on VDD (`make mismatch-column`, reltol 1e-4), 1.9 ns after
a CLK rise, as the plates move; the second draw ran through (0 errors, margin 13.48 mV). The
same deck cut at 600 ns and with that draw's code (5) stopped at the same time at 1e-4 and ran
through at reltol 5e-5 (321 s) and with method=trap (184 s). Fix: the mismatch record runs at
reltol 5e-5, tighter than CI's, which keeps gear; CI's decks are unchanged, as every corner of
their nominal devices runs through at 1e-4 (design note L8). The first complete run of the record then
ran both seeds at ss alone: a row with samples runs at the typical corner or at the corners it
names, and this one named none. It now names ss and ff.

**L11. CI took 43.1 minutes of wall time and 192.2 CPU-minutes** on a clean clone with 8 cores,
against 30 and 180 (the plan, section 6), with the comparator and trim extracted. Its course: the
five column runs side by side, 12.1 to 13.3 minutes each; the offset row's 120 runs on the three
cores left, 0.65 minutes each (78 CPU-minutes, 44 ngspice strobes a run), until 18 minutes; then
inl, delay, kickback, noise and offset_raw, with power, 10 minutes alone, started last at 19
minutes; then the fault's tt column alone, 13.7 minutes; then the drawn cells' configuration,
1.3 minutes. Fixes: (1) the column and power decks run at reltol 3e-4 (CI's configuration keeps
1e-4 for the rest): at all five corners the same 0 errors of 87 decisions, margins 13.951,
16.664, 18.067, 13.860, 18.289 mV at ss, tt, ff, sf, fs against 13.955, 16.658, 18.057, 13.857,
18.284 at 1e-4, in 8.5 to 9.1 minutes against 12.1 to 13.3; power 108.76 against 108.74 uW
(`signoff sim signoff/lirmac.toml column` and `power` at each corner, extracted comparator and
trim). The kickback deck stays at 1e-4: its figure moved 11 % at ngspice's default (L8). (2) The
offset row's bench measures what the row reads, the offset at the run's point after the search,
in 16 strobes; the trim point, the walk and the trim weight (28 more strobes) are measured by
the walk record alone (`offset.py trimmed --walk`). At tt its 40 runs gave 0.012 to 1.254 mV
against 0.000 to 1.266 mV, each within the 25 uV bisection step of its earlier figure. That step
was 10 uV before this issue; it became 25 uV (0.5 % of the 5 mV row) with the shortened offset
searches, and the walk record's check that two bisections of one draw agree moved with it from
12 to 27 uV. (3) `make test` runs the two
configurations side by side. The next CI run on a clean clone (commit 8cfc539): 28 min 8 s of
wall time and 119.8 CPU-minutes, the main configuration's rows 18.1 minutes and its fault run 10.0
minutes.

**L12. The pin contract without input latches.** The 21 input latches and their clocks (26 uW,
L5) were removed: IN and THR are launched by the host at CLK rise and valid from CLK rise + 1.0 ns
(t_V), and RWL[i] = IN[i] & PHE, TE[k] = THR[k] & PHE come from and2_1 gates. With PHE two delay
cells after RUN, as before, and an inv_2 in place of its buf_2, PHE rose only 0.0025 ns after t_V
at ff, 1.32 V, -40 C (ctrl bench). Fix: PHE is taken four delay cells after RUN, which gives
0.246 ns at ff, -40 C and puts PHE 3.34 ns after CLK rise at ss, 1.0 V, 125 C, 6.6 ns before the
strobe (doc/notes/ctrl.md). The benches now bring IN and THR to their new levels at t_V, the
latest that the contract allows, and the column sequence holds P1's case (W = 0x00FF, IN 0xFF00
then 0xFFFF, THR 15 then 8). Two failures on the way:
- The ctrl bench at ss, 1.0 V, -40 C and the column at ss stopped with "timestep too small" on
  VDD, each 1.87 ns after a CLK fall, in a decision (reltol 3e-4; at 1.5e-4 one cycle later, at
  2e-4 not at all; rshunt = 1e12 changed nothing). Cause: the inputs used to move 0.1 ns after
  each CLK fall, and their edges were breakpoints that restarted the solver with a short step
  just before the latch regenerated; with the inputs at t_V, a long step ran into the decision.
  Fix: CLK's PWL carries two flat points, 0.2 and 0.3 ns after each fall, which are breakpoints
  with no signal. The ctrl bench at ss, -40 C then ran through at 3e-4, as it did with a 0.2 ns
  largest step (13 % slower) or a marker source with the same breakpoints.
- Power: the logic took 45.3 uW and the whole 90.7 uW at tt, 1.2 V, 50 MS/s (`signoff sim
  signoff/lirmac.toml power --corner tt`, extracted comparator and trim, the rest schematic),
  against 63.5 and 108.8 uW before, so the power row is met. The plan's target for the logic,
  40 uW, is missed by 5.3 uW: the two added delay cells and the and2 gates' inner stage take part
  of what the latches gave back.

**L13. The comparator's trip point followed the previous decision by 0.42 to 0.48 mV**, about one
trim step (0.39 mV), in the trim bench's ten seeds at tt, 1.2 V, 27 C. Cause: the NAND SR latch
of L9 sat on OUTP and OUTN, and a NAND input held at VDD loads its node by the state of the other
input: with the series NMOS below it on, its channel sits at ground; with it off, the channel
floats up towards the output. So each output's load, as both fall together at the strobe,
depended on the stored decision. The comparator alone (the offset bench's strobe deck, no latch)
shows none. Fix: OUTP and OUTN drive only the inverters XOPB and XONB, now inv_4, whose input
load is the same in either state, and DOUT is taken by a NOR SR latch on the inverters' outputs,
which rest low in reset. DOUT is a nor2_2 copy of q's gate: it falls two gates after OUTP and
rises three after OUTN. The dummy nand2_2 and its tie cell are gone. The production trim's decks
(trim/production_trim.tcl) carry the same stage with XDEC, and set the inverters' outputs in the
strobe deck's nodeset as well: without them the operating point fell back to gmin stepping and
left the latch at mid-rail.

Hysteresis, trip point at code 16 with the latch stored at 1 and at 0, nominal devices, tt,
1.2 V, 27 C, bisected to 1 uV (a scratch Tcl script calling trim/production_trim.tcl's `trip`,
run by `signoff sim` as a command bench on the extracted comparator and trim, not committed):
0.450 mV before (trips -0.121 and +0.329 mV), -0.001 mV after (-0.0004 and -0.0015 mV). The trim
bench (`signoff sim signoff/lirmac.toml trim --corner tt`, ten seeds) now prints -0.006 to
+0.006 mV, which is its bisection's resolution (10 and 20 uV), with residuals of 0.12 to 0.51
steps.

DOUT from CLK fall, rise / fall in ns, the latest of the ctrl bench's three decisions (N = 16,
T = 15; N = 0, T = 0; N = 8, T = 7). The runs used a scratch copy of benches/ctrl.sp that also
measures DOUT's crossings, not committed (`signoff sim` at each corner, extracted comparator and
trim):

| inverters | set gate | DOUT gate | ss, 1.0 V, -40 C | sf, 1.0 V, -40 C | tt | ff, 1.32 V, 125 C | fs, 1.32 V, 125 C |
|---|---|---|---|---|---|---|---|
| NAND SR latch on OUTP, OUTN (before) | | | 2.196 / 2.349 | | | | |
| inv_2 | nor2_1, dummy nor2_2 on onb | nor2_2 | 2.415 / 2.252 | | | | |
| inv_2 | nor2_1 | nor2_2 | 2.394 / 2.252 | | | | |
| inv_2 | nor2_2 | nor2_2 | 2.368 / 2.253 | | | | |
| inv_2 | nor2_2 | two nor2_2 | 2.355 / 2.264 | | | | |
| inv_4 | nor2_1 | nor2_2 | 2.381 / 2.231 | | | | |
| inv_4 | nor2_2 | nor2_2 (kept) | 2.350 / 2.231 | 1.796 / 1.705 | 1.106 / 1.039 | 0.810 / 0.759 | 0.989 / 0.924 |

DOUT's rising edge is now the later one, 2.350 ns at ss, 0.150 ns inside the 2.5 ns, against
2.349 ns (its falling edge) before. The outputs cross mid-rail when they did before (2.06 to
2.08 ns, within 3 ps), as an inv_4 input is as wide as the three gate inputs it replaced; the
two gates added to the rising path cost 0.15 ns. The logic's own detection (XDEC), now behind an
inv_4 in place of an inv_1, comes at 2.32 ns against 2.35. The whole column at ss and sf: 0
errors of 88 decisions, no fallback, margins 13.922 and 13.866 mV (`signoff sim
signoff/lirmac.toml column --corner ss`, and `sf`, 7.8 minutes each). DOUT as read at CLK fall +
2.5 ns was past 90 % of its swing: a rising DOUT at ss had reached 0.91 to 0.93 V of 1.0 V, a
falling one 2 mV; at sf every read was within 1 mV of a rail. The pin contract's PHE margin is
0.2446 ns at ff, 1.32 V, -40 C (`signoff sim signoff/lirmac.toml ctrl --corner ff --at
temp=-40`); the other corners are in doc/notes/ctrl.md. Power at tt, 1.2 V, 50 MS/s (`signoff
sim signoff/lirmac.toml power --corner tt`): power_uw 91.92 and power_ctrl_uw 46.45, against
90.82 and 45.40 with the NAND latch (the same command on the previous commit): the inv_4 pair
and the larger gates on its outputs take 1.05 uW more. An inv_2 pair took 0.69 uW less (power_uw
91.23, power_ctrl_uw 46.18) for DOUT 0.018 ns later at ss; the inv_4 pair was kept for the
margin.

**L14. CI with the model, the sequencer, the flow and the production trim.** The first full run
on a clean clone took 33.6 minutes of wall time and 151.3 CPU-minutes (against 30 and 180), with
two other jobs on the machine: the rows 25.5 minutes, then the faults 7.6 minutes, of which the
THR-bus fault's tt column took nearly all. Fix: the control bench also reads DOUT after each of
its three decisions (row ctrl_function, 1 minute at ff, 1.32 V, -40 C), and the THR-bus fault is
aimed at it, as T = 7 reads as 14 with the bus reversed. The next run (commit d44854b, the machine
otherwise idle): 22.5 minutes and 142.4 CPU-minutes, the rows 18.5 minutes and the three faults
3.6 minutes. In that run ctrl_function read 0.64 errors: in the deck's `let q_got = q_dv > q_h`,
ngspice took `>` for an output redirection, so q_got was DOUT's voltage. signoff's fault check
stopped it, as the row then failed without the fault too. Fix: `gt` in place of `>` (the deck's
`if` lines are not affected). The control bench then gave 0 errors and 1 with the THR-bus fault
(`signoff sim signoff/lirmac.toml ctrl --corner ff --at temp=-40`, on the clean tree and on a
patched copy).

## Model and trim sequencer (model/, rtl/, trim/)

**M1. The model's delay at 1 mV missed the model row at ss when fitted at 10 and 100 mV** (20.16 %
against 20 %; 15.3 % at tt). Cause: a scratch sweep of the extracted comparator (not committed) from 0.1 to 100 mV
beyond its trip point (tt 0.908 to 0.653 ns, ss 2.105 to 1.321 ns) follows t0 + tau ln(Vref / |v|) below
about 10 mV, and falls much faster than the law from 30 mV up, so a fit through 100 mV made tau
about four times too large. Fix: t0 and tau are fitted at 3 and 10 mV, both signs; the 1 mV
delay stays a prediction (0.08 % at tt, 0.91 % at ss in the CI run of 56ee1a8), and the bench
prints the law's error at 100 mV (20 to 28 %), which no row reads.

**M2. The sequencer as first written left 3 of 1000 dies over one step.** With each boundary check
a majority of 31 strobes and one correction, the sequencer bench gave failures = 3 (one die at 1
step of noise, two at 1.5), each ending 1.04 to 1.14 steps from zero. Cause: a die whose ideal
code lies on a code boundary is checked with half a step of margin, which 31 noisy strobes do
not settle. Fix: each check takes a majority of 93 strobes (stopping at 47 alike) and is repeated
after a correction, up to three times: failures = 0, at most 418 clocks a search. The bench also
reads the vote length from TRIM, because with the stronger checks the planted single-strobe
sequencer could end within one step: each of the first four trial codes must stand for 16 to 32
strobes.

**M3. Under d_cosim the sequencer's outputs never moved.** Cause: the RTL has no timescale, and
Icarus then counts in seconds. Fix: the production trim compiles it with +timescale+1ns/1ps.
XSPICE also drops the time-step tolerance to 1 in any deck with digital devices; `set xtrtol=7`
restores it and made the search about a third faster on a scratch run.

**M4. (record) The first yield run read another run's parameters.** The yield bench includes
`lirmac_yield_params.svh`, and iverilog found a stale copy in the current folder before the one in
`-I`: points with a weight of 0.74 showed dies over 5 mV that the equation cannot give. Fix:
`records/yield.tcl` compiles from its own work folder, so the include is that run's file.

**M5. (build) Two make runs started together broke the virtual environment.** `make sigma` and
`make trim-transfer`, started a second apart on a clean build, each removed and rebuilt
`build/venv`, and ensurepip failed. Fix for now: build the venv once with `make venv` before
starting parallel targets; CI does this in `.ci/run`.

## Layout (lirmac_comp, lirmac_trim)

**Y1. The first clean comparator layout was 0.4 ns slow: 2.20 ns at ss, 1.0 V, -40 C.** Cause:
17 fF of wiring on each Di node (the delay rises about 25 ps a femtofarad of Di, 11.5 on Di',
7.8 on the tail), and dummy fingers that shared the tail's diffusion, which LVS drops but the
simulation keeps. Fix: each neutraliser on its own Di side, Di verticals spread with 0.6 um gaps
to their Metal2 neighbours, dummies as poly on field oxide, the latch rearranged: 7.6 fF on each
Di and 1.823 ns (`signoff sim signoff/lirmac_core.toml delay --corner ss`, extracted comparator,
trim schematic).

**Y2. DIP, DIN and TAIL shorted in the first LVS.** Metal2 landing pads inside the pair's second
row were drawn as a track and joined the whole row. Found with Magic's `select short`; the pads
are drawn as pads.

**Y3. The extracted trim step is 0.48 to 0.50 mV at tt, 1.2 V, 27 C, against 0.79 mV on the
schematic.** Magic gives every extracted device pre_layout=0, which in the kit's model shortens
the overlap and charge lengths: 16 units switch 2.29 fF extracted against 3.49 fF on the
schematic. The trim's own Di wiring (4.9 fF a side after moving the buses away from the join
bars, 6.1 fF before) is a small part. Wider units restore the step but load Di, and Di sets the
delay at 25 ps a femtofarad (Y1).

**Y4. (script) Traps of Magic's IHP technology met while drawing.** The GDS top cell took the
path given to `save`, so the GDS is written first; via layers must be drawn 0.20 um, not 0.19;
labels on a rail landed on the tie contacts and had to be placed off them; the kit's cap_cmim
generator refuses sides under 2 um, so the 1.2 um compensation MIMs are drawn from device layers.
DRC faults fixed on the way: NW.e (tie strip 0.1 um from the well edge), M3.d and M2.d (minimum
area of short pads and tracks), M1.b and V1.b (via pads too close), M2.b (a pad beside the next T
line), and one OUTN to VSS short from a shield track on the output's height.

**Y5. The common-centroid latch is 15 ps slower: 1.931 / 1.689 ns against 1.916 / 1.673 ns at
ss, 1.0 V, -40 / 125 C** (`signoff run signoff/lirmac_core.toml`, extracted). Cause: each half
of M11 and M16 is one 1/0.13 um finger, and narrow nMOS fingers are weaker in the kit's model. At
ss, -40 C and Vds = 1.0 V two 1 um fingers carry 81 % of the current of one 2 um finger at
Vgs = 0.6 V and 92 % at 1.0 V (a hand-run deck, not kept). The old layout's wiring with the new
devices gives 1.926 ns at code 15, so the split costs 10 ps. M12 and M17 in 1 um fingers would
cost 7 ps more, so each half of them is one 2 um finger on an island of its own. M10 and M15 in
0.5 um fingers cost nothing. The other 5 ps is the wiring of the Di' and SW nodes, which must now
cross the latch. Not fixed: a cross-quad of a 2 um device has no finger wider than 1 um, and no
size was changed.

**Y6. The first cross-quad latch was 43 ps slower: 1.959 ns at ss, 1.0 V, -40 C**
(`signoff sim signoff/lirmac_core.toml delay --corner ss`). Besides 16 ps from the 1 um fingers of
M11 and M12 (Y5), 26 ps came from wiring. We measured what a femtofarad costs by hand runs of the delay bench's comparator library
at code 15, 1 mV either side of the trip, on an extracted cross-quad comparator with capacitors
added (runs not kept):

| added | delay at ss, 1.0 V, -40 C |
|---|---|
| 1 fF from DIPB and from DINB to ground | +10.4 ps |
| 1 fF from OUTP and from OUTN to ground | +4.0 ps |
| 1 fF from SWN and from SWP to ground | +1.3 ps |
| 1 fF between OUTP and OUTN | +9.0 ps |
| 1 fF each, OUTN to DIPB and OUTP to DINB | +11.6 ps |
| 1 fF each, OUTN to DINB and OUTP to DIPB | +7.7 ps |
| 1 fF between DIPB and DINB | +2.3 ps |
| 1 fF each, SWN to OUTN and SWP to OUTP | +14.5 ps |
| 1 fF each, SWN to OUTP and SWP to OUTN | +18.7 ps |
| 1 fF each, SWN to DIPB and SWP to DINB | +28 ps |
| 1 fF each, SWN to DINB and SWP to DIPB | +15 ps |
| 1 fF between SWN and SWP | -1.0 ps |

Extracting variants of the script found the large couplings: Metal3 stairs taking VSS to the top
rail beside DIPB's vertical (1.1 fF on each Di' node), output risers over the SW strips, NB's
output stairs over the other output's hookups and full-width VSS tracks beside the Di' crossings.
Fix: VSS on a track at the foot of the latch's channel, drawn apart on the two sides, output
risers over no strip above the gate channel, NB's output drains on a track of their own above NB,
DIPB and DINB between the outputs and the SW risers half a pitch outside the rows. Beyond that,
moving a riser or adding a grounded shield only moved coupling from one pair of nets to another.
The last four variants ended at 1.930 to 1.931 ns.

**Y7. (script) DRC faults of the cross-quad latch.** Two vias of one net 0.255 um apart fail V1.b
and V2.b (0.22 um), so NB's output gate lands in Metal1 on NA's drain via and the output risers
step across in Metal3. A 0.16 um Metal1 line between a 0.3 um gate contact and a 0.3 um via pad
left an M1.b notch, and that stretch is drawn 0.3 um wide. A stair in NA pointing up met the SW
track above it (M2.b, M3.b), so it points down.

**Y8. The 0.15/0.3 um trim units add 1.3 fF to each Di node: 6.13 and 6.15 fF of trim wiring on
DIP and DIN against 4.87 and 4.90 fF.** Cause: a 0.15 um channel holds no contact, so each island
is a dogbone 1.04 um long and the columns move from 1.02 to 1.25 um apart (Act.b), which makes
the buses longer. The 0.3 um gate must also stay full width across the 0.36 um between islands
(Gat.c). Fix: each bus runs only from its first gate contact to its last, the gate narrows to
0.13 um past its end caps, and the join bars are Metal2 clear of the gate instead of Metal1
across it. The first draft, with none of these, gave 6.39 and 6.42 fF and 1.803 / 1.593 ns at ss,
1.0 V, -40 / 125 C. The drawing as committed gives 1.796 / 1.587 ns
(`signoff run signoff/lirmac_core.toml`, commit 46ecf25). Each change was extracted with
`signoff run signoff/lirmac_core.toml --only drc,lvs,pex` on a copy of the script (runs not
kept), one after the other:

| change | rest of Di, each side | DIP to DIN |
|---|---|---|
| first draft | 6.08 fF | 0.31 fF |
| gate narrowed past the end caps | -0.02 fF | 0 |
| buses cut to their gate contacts | -0.16 fF | -0.01 fF |
| join bars in Metal2 | -0.20 fF | +0.13 fF |
| as committed | 5.70 fF | 0.43 fF |

Each DIN column's join bar, in Metal1 across the gate, shielded the top of that gate from the DIP
bus, and each DIP column's bar did the same at the bottom. In Metal2 the bars move part of the
ground capacitance to the other Di node, and the delay still fell by 3.7 ps at -40 C. Dropped:
the buses 0.45 or 0.80 um from the islands instead of 0.62 um (+0.06 and +0.10 fF), and
source-drain straps in Metal2 as well, which took 0.11 fF more off ground, added 0.03 fF between
DIP and DIN and failed DRC.
