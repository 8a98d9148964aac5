# Design notes: control logic, macro netlist, main-function benches

Each entry: what failed, its cause, the fix. Runs are schematic (with the
estimated wire loads) unless said otherwise.

## Closing order: PHE fell only 0.16 ns before PHB closed
First cut of lirmac_ctrl: three taps r1..r3 of RUN, PHE = r0 & r2, PHB open
= r1. On a stand-alone bench of the logic (a stand-in for the comparator's
outputs, tt, 1.2 V) PHE fell 0.16 ns before PHB closed, against >= 0.2 ns
(the plan, section 4). Cause: PHE goes through and3 + buf_4 after RUN falls,
while PHB closed one D after RUN through one NOR, so the gates ate most of D.
Fix: four taps r1..r4; PHB open = r1 | r2 (opens D after PHS, closes 2 D
after PHE falls), PHS open = r0 | r3, CLKC = !CLK & r4, latches open with r4.
Closing steps are now >= 0.55 ns (PHE to PHB) and >= 0.21 ns (PHB to PHS) at
ff, 1.32 V, -40 C, the fastest case.

## The fallback fired after every decision
Same bench: fb rose ~2 ns after every strobe at tt even when OUTN had fallen
at +1 ns. Cause: fb was CLKC & (CLKC delayed by 6 D); the decision cleared
RUN but CLKC only falls 4 D later, and the pulse already in the chain
arrived while CLKC was still high. (Harmless to DOUT, but it counted as a
fallback and cost the chain's full swing every cycle.) Fix: the chain's
input is fin = CLKC & !dec (nor2b) and fb = fin & f6: a decision drops fin,
so fb cannot rise; without a decision fin stays high and fb holds RUN clear
until CLKC falls.

## Control logic power
First cut: 56 uA from VDD at tt, 1.2 V, 50 MS/s on the stand-alone bench
(68 uW). Measured per cell at 50 MHz: a dlhq_1 latch clocked every cycle
0.6 uA (21 of them), a dlygate4sd3_1 toggling every cycle 1.8 uA (10 of
them). The fallback chain no longer swings fully each cycle (see above);
the latches are needed for R1. The macro's power bench splits the logic's
supply (lirmac_split) so its share is printed apart.

## Simulation time of the whole macro
The macro is ~1000 PSP devices (742 in the logic's standard cells). With
`.tran 20p ...` ngspice caps the time step at tstep (20 ps), 50 points a ns
whatever happens; an explicit largest step (1 ns) halved the run time, the
edges then set the step. Measured at tt: 0.7 s of CPU per simulated ns, so
the 94-slot column deck takes ~25 min and the power deck ~17 min a corner;
~5 Newton iterations a point at reltol 1e-4 (reltol 1e-3 would halve it;
not changed: the margin figure needs the accuracy). KLU, abstol and vntol
made no difference.

## Control logic power in the macro: 94 uW (open)
benches/power.sp at tt, 1.2 V, 50 MS/s (schematic, 64 back-to-back
decisions, all ones stored): VDD (column, comparator, trim) 34.5 uW, VCM
0.02 uW, the control logic's own supply 93.9 uW; total 128.4 uW against the
100 uW row, and the plan's 15 uW for control and RWL. A split of the logic's
supply on the stand-alone bench (tt, no column loads; 76 uW there): the 21
input latches 15.8 uW, the four phase delays 10.6 uW, the fallback chain
14.2 uW (a decision drops the chain's input, but the pulse already in it
still runs the whole chain), the rest (clock and phase buffers, PHE, AND
gates, DOUT) 35 uW. Not fixed yet. Next: cut the fallback chain's pulse at
every other cell with an AND of fin; smaller buffers where the loads allow
(PHS/PHB/CLKC/PHE); then look again at the latch count.

## Kickback of the strobe on SUM - REF: 12.6 to 13.9 mV (open)
benches/kickback.sp at ff, 1.32 V, -40 and 125 C (schematic, the real
column and comparator as they stand, trim code 16): with REF - SUM = -19 mV
(N = T) the difference moves +12.5 mV by the decision; with +19.8 mV
(N = T + 1) it moves +1.4 mV. So about 25 to 28 % of the input is lost to
attenuation (odd in the input) and 7 to 9 mV is a sign-independent
differential kick (even part), with a 26 to 28 mV common kick. The row's
limit is 1.5 mV. The comparator's input pair (12 um / 0.5 um, four fingers)
couples the Di nodes' fall back onto REF and SUM; the even part points at an
asymmetry on the Di nodes (the trim's mid code loads DIP and DIN unequally,
or the pedestal). This is the comparator and trim's to fix; the bench stands.

## SUM rises above VDD at 1.0 V
At N = 0, T = 15 the line rises 15.5 steps above VCM = 0.7 V: 1.26 V at
1.2 V (column bench, tt), and by the same arithmetic about 1.14 V at 1.0 V,
140 mV over VDD on the PMOS side of the VCM switch. No error came of it at
tt; to be watched in the column bench at ss and sf (not yet run whole).
