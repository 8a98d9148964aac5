* lirmac_ctrl: control logic of the lirmac macro, built of the kit's standard
* cells (sg13g2_stdcell, sg13_lv devices).
*
* One 20 ns cycle (the plan, section 4). RUN (r0) and two delayed copies r1,
* r2, one delay D apart, make every phase:
*   CLK rises    input latches (IN, THR, TEST) close; RUN is set;
*                PHS opens at r0, PHB at r1 (D + dB later), PHE at r2 (2 D):
*                RWL[i] = IN[i] & PHE, TE[k] = THR[k] & PHE, TEH = PHE.
*   CLK falls    CLKC = !CLK & !PHS rises: the strobe. Nothing else moves.
*   decision     OUTP != OUTN (or the fallback, CLK fall + 3.5 ns at ss,
*                1.0 V, 125 C): DOUT is taken by an SR latch straight from
*                the comparator's outputs; DONE clears RUN: PHE falls at once
*                (r0), PHB closes at r1 (D + dB later), PHS at r2 (2 D), CLKC
*                falls one gate after PHS (reset kickback lands on held
*                lines) and the input latches open with it.
* D is one sg13g2_dlygate4sd3_1; dB is two buf_1 on PHB's path only, which
* moves PHB's edges away from the slower PHE path. The four steps PHS->PHB,
* PHB->PHE | PHE->PHB, PHB->PHS, and PHS->CLKC fall (ns; schematic, the
* macro on benches/power.sp's sequence cut to its first five compute
* cycles, lowest of the five):
*   ff, 1.32 V, -40 C   0.310, 0.293 | 0.230, 0.229, 0.084
*   ss, 1.0 V, 125 C    0.846, 0.801 | 0.615, 0.621, 0.245
*   ss, 1.0 V, -40 C    0.746, 0.716 | 0.497, 0.523, 0.269
* DONE (decision or fallback) is released only when the comparator is back
* in reset (CLKC low, OUTP = OUTN = VDD) and the fallback chain has reset
* with CLKC: long before the next CLK rise.
* In TEST, PHE is held off: the plates stay still and the shorted inputs
* stay at VCM; PHS, PHB and CLKC run as usual. TST = latched TEST. (Stand-
* alone bench, TEST = 1, two cycles: TEH, RWL0 and TE0 stayed below 0.4 mV
* at tt, 1.2 V, 27 C and ff, 1.32 V, -40 C while PHS opened and closed.)
* Write driver: BL = WD, BLB = !WD while WE = 1, both high otherwise.
* Polarities: PHS = 1 and PHB = 1 precharge; PHSB, PHBB their complements.
*
* Power: every net that toggles each cycle is a cost (50 MHz, 1.2 V: 1 fF
* switched each cycle is 72 nW). The logic's own supply, split per cell
* (a 0 V source on each cell's VDD), schematic, tt, 1.2 V, 27 C, the macro
* on benches/power.sp's sequence from 65 to 345 ns (14 decisions), in uW,
* second cut -> this netlist:
*   input latch clocks (o, on, three G/H NAND pairs)   18.1 -> 18.2
*   input latches (a22oi + inv, 21 bits, data)          8.0 ->  7.9
*   PHE (nand3 + buf_2 on phen)                         6.3 ->  6.3
*   fallback chain with its input gate                  5.6 ->  2.7
*   PHS drivers                                         5.0 ->  4.3
*   phase delays D1, D2                                 4.8 ->  4.8
*   RWL gates | TE and TEH gates                 4.4, 1.1 ->  4.4, 1.1
*   PHB path (dB, PHBB, PHB)                            4.3 ->  4.0
*   CLKC | RUN | decision | DOUT   2.5, 1.9, 2.1, 0.9 -> 2.7, 2.2, 2.0, 0.9
*   total                                              64.8 -> 61.3
* The whole power bench (signoff sim signoff/lirmac.toml power --corner tt,
* schematic, 64 decisions, prech as it stands with a 2 um hold PMOS):
* power_ctrl_uw 64.0 and power_uw 105.7 (power_analog_uw 41.7); the second
* cut's run of the same bench gave 67.5 and 109.2 (the first cut's 93.9 and
* 128.4).
* The column bench with this netlist (signoff sim ... column, schematic):
* tt, 1.2 V, 27 C: 0 errors, margin 17.1 mV, no fallback in 87 decisions;
* ss, 1.0 V, 125 C (--at temp=125): 0 errors, margin 14.2 mV, no fallback
* (the second cut's netlist on the same runs: 17.1 and 14.2 mV).
* At ss, 1.0 V, -40 C the deck then stopped at 0.41 ns (timestep too small
* on VDD during a 1 ns supply ramp) with either netlist; the column decks'
* supplies now ramp over 3 ns, and the CI run covers that corner.
* Hence: one delay chain of two cells for the phases, a fallback chain of
* stacked gates that a decision stops within a stage or two, latches of one
* AOI gate and an inverter clocked by two small nets (in place of a kit
* latch with its own two clock inverters), RWL gates fed by the latch's
* inverted node so that a row with IN = 0 does not switch, and drivers no
* larger than their loads. The latch clocks stay at nand2_2: with nand2_1 or
* a nor2_1/inv_1 in front, G fell 0.50 to 0.69 ns after CLK rise at ss,
* 1.0 V (stand-alone bench), after IN may move.
*
* Ports (the plan, section 2):
*   CLK IN0..IN15 THR0..THR3 TEST WE WD OUTP OUTN RWL0..RWL15 TE0..TE3 TEH
*   PHS PHSB PHB PHBB CLKC TST BL BLB DOUT VDD VSS
* The decks include the kit's sg13g2_stdcell.spice for the cells used here.

.subckt lirmac_ctrl CLK IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11
+ IN12 IN13 IN14 IN15 THR0 THR1 THR2 THR3 TEST WE WD OUTP OUTN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 TE0 TE1 TE2 TE3 TEH PHS PHSB PHB PHBB CLKC TST BL BLB DOUT
+ VDD VSS

*---- RUN: NOR SR latch, set while CLK is high, cleared (reset wins) while
* DONE = !(decn & fbn) = decision | fallback is high. CLK high and DONE high
* cannot meet: DONE rises after the strobe (CLK low) and falls with CLKC,
* ~2 D after the decision. The nand2 takes both low-active flags as they
* come (no inverter on either).
XRUNN runn CLK r0 VDD VSS sg13g2_nor2_1
XDONE done decn fbn VDD VSS sg13g2_nand2_1
XRUN  r0 runn done VDD VSS sg13g2_nor2_1

*---- phase chain r0 -> r1 -> r2, one D each, both edges.
XD1   r1 r0 VDD VSS sg13g2_dlygate4sd3_1
XD2   r2 r1 VDD VSS sg13g2_dlygate4sd3_1

*---- PHS: open (0) from r0 rise to r2 fall. The switch pair VCM->SUM and
* VCM->REF is 8 um of NMOS gate on PHS and 16 um of PMOS gate on PHSB
* (about 13 and 27 fF). buf_1 and inv_1 from one NOR keep the two edges
* within one stage of each other; size 1 is enough for these loads (size 2
* took 0.6 uW more at tt; the gaps in the header are with size 1), and
* both switches are identical, so a slower edge lands alike on SUM and REF.
XPHSN phs_i r0 r2 VDD VSS sg13g2_nor2_1
XPHS  PHS phs_i VDD VSS sg13g2_buf_1
XPHSB PHSB phs_i VDD VSS sg13g2_inv_1

*---- PHB: open (PHBB = 1, precharge PMOS off) while r1 = 1. Two buf_1 (dB)
* and a buf_1 for PHBB (buf_2 took 0.4 uW more at tt): 16 plate-precharge
* PMOS gates of 0.5 um and their wire, about 18 fF. PHB (no load in prech)
* is one inv_1 after PHBB.
XPB1  pb1 r1 VDD VSS sg13g2_buf_1
XPB2  pb2 pb1 VDD VSS sg13g2_buf_1
XPHBB PHBB pb2 VDD VSS sg13g2_buf_1
XPHB  PHB PHBB VDD VSS sg13g2_inv_1

*---- PHE = r0 & r2 & !TST, carried as phen = !PHE: rises 2 D after RUN,
* falls two gates after DONE. buf_2 drives the 21 RWL/TE gates and TEH's
* (one nor2 input each, about 2.5 fF) and the wire over the rows.
XTSTB tstb tsq VDD VSS sg13g2_inv_1
XPHEA pn0 r0 r2 tstb VDD VSS sg13g2_nand3_1
XPHE  phen pn0 VDD VSS sg13g2_buf_2
* wire load: phen runs the height of the 16 rows (about 60 um of Metal2 at
* ~0.13 fF/um) plus local hook-ups: 10 fF
XCW1  phen VSS cparasitic c=10f
XLO   lo VDD VSS sg13g2_tielo

*---- CLKC = !CLK & !PHS: rises at CLK fall (PHS is open by then), falls one
* gate after PHS closes. buf_2: the comparator's clocked devices (2.5 um of
* gate) and ~30 um of wire, about 8 fF, at a ~0.1 ns edge like the
* comparator's own bench.
XCK   clkc_i CLK PHS VDD VSS sg13g2_nor2_1
XCKB  CLKC clkc_i VDD VSS sg13g2_buf_2

*---- fallback: fbn falls when CLKC has been high for a while with no
* decision. A chain of stacked gates with all inputs tied: each stage is
* slow one way (four series devices) and fast the other (four parallel):
*   f1 = !(CLKC & decn) through four series NMOS: falls slowly once the
*        strobe is up and no decision has come; the first stage is also
*        the chain's input gate (no separate AND of CLKC and !dec);
*   f2..f5 alternate nor4/nand4, each slow in the arming direction;
*   fbn = f5 through one dlygate4sd2_1 (0.19 ns at ff, -40 C on a cell
*        bench, one inv_1 of load), which sets the time at the fast end
*        and runs only when no decision came.
* A decision (decn falls) or CLKC falling pulls f1 up through the parallel
* PMOS, and that reset runs down the chain through the fast edges faster
* than the slow arming edge moves on, so the pulse dies within a stage or
* two and no per-stage AND is needed (the second cut ran two dlygate4sd3_1
* every cycle: 5.6 uW; this chain 2.7 uW at tt). After a fallback CLKC stays
* high, so fbn holds RUN clear until CLKC falls, then resets.
* fbn falls after CLK fall (stand-alone bench, column loads lumped, no
* decision; schematic): ss, 1.0 V, 125 C 3.52 ns; ss, 1.0 V, -40 C 3.83 ns;
* ff, 1.32 V, -40 C 1.23 ns; tt, 1.2 V, 27 C 1.84 ns. The comparator's
* delay at 1 mV (the delay bench, ss, 1.0 V; docs/notes/comp.md) is
* 1.43 ns at -40 C and 1.26 ns at 125 C; a decision at CLK fall + 1.6 ns
* (ss), + 1.0 ns (tt) or + 0.6 ns (ff) gave no fallback on the same bench.
XF1   f1 decn decn CLKC CLKC VDD VSS sg13g2_nand4_1
XF2   f2 f1 f1 f1 f1 VDD VSS sg13g2_nor4_1
XF3   f3 f2 f2 f2 f2 VDD VSS sg13g2_nand4_1
XF4   f4 f3 f3 f3 f3 VDD VSS sg13g2_nor4_1
XF5   f5 f4 f4 f4 f4 VDD VSS sg13g2_nand4_1
XF6   fbn f5 VDD VSS sg13g2_dlygate4sd2_1
* fb = !fbn, the fallback flag that the column bench reads (a fallback is a
* missing decision there); it moves only when the fallback fires.
XFB   fb fbn VDD VSS sg13g2_inv_1

*---- decision: one inv_1 on each comparator output (the only load the
* comparator sees, ~3 fF each, matched), decn = XNOR: low when one output
* fell and the other did not (a common dip of both does not count). It is
* taken low-active, as the fallback chain's first stage and DONE want it.
XOPB  opb OUTP VDD VSS sg13g2_inv_1
XONB  onb OUTN VDD VSS sg13g2_inv_1
XDEC  decn opb onb VDD VSS sg13g2_xnor2_1

*---- DOUT: NOR SR latch set when OUTN fell (V(INP=REF) > V(INN=SUM), so
* N >= T + 1), reset when OUTP fell; it holds through reset and fallback
* until the next decision. buf_1 drives the pin (10 fF in the benches).
XSRQ  q opb qb VDD VSS sg13g2_nor2_1
XSRQB qb onb q VDD VSS sg13g2_nor2_1
XDOUT DOUT q VDD VSS sg13g2_buf_1

*---- input latch clocks. o = !CLK & !PHSB: 1 (latches open) while CLK is
* low and PHS is closed, so the latches close at CLK rise and hold until
* the cycle's PHS has closed (R1: IN and THR may change 0.5 ns after CLK
* rise and at CLK fall). Each latch is qn = !((D & G) | (q & H)), q = !qn:
* transparent on G, holding on H. G and H come from a cross-coupled NAND
* pair per group (G = !(!o & H), H = !(o & G)), so G can fall only after H
* has risen and H can fall only after G has risen: the two overlap high at
* each change and a stored 1 is never left with both low. Three groups of
* seven latches (nand2_2 each, ~20 fF a net): G falls at CLK rise + 0.17 ns
* at ff, 1.32 V, -40 C, + 0.44 ns at ss, 1.0 V, 125 C and + 0.47 ns at ss,
* 1.0 V, -40 C (schematic, the macro on the cut power.sp sequence), before
* IN may move.
XO    o CLK PHSB VDD VSS sg13g2_nor2_2
XON   on o VDD VSS sg13g2_inv_2
XLG0  lg0 on lh0 VDD VSS sg13g2_nand2_2
XLH0  lh0 o lg0 VDD VSS sg13g2_nand2_2
XLG1  lg1 on lh1 VDD VSS sg13g2_nand2_2
XLH1  lh1 o lg1 VDD VSS sg13g2_nand2_2
XLG2  lg2 on lh2 VDD VSS sg13g2_nand2_2
XLH2  lh2 o lg2 VDD VSS sg13g2_nand2_2
* wire load: each G and H branch runs along its seven latches, ~20 um of
* Metal2 at ~0.15 fF/um: 3 fF each
XCWG0 lg0 VSS cparasitic c=3f
XCWH0 lh0 VSS cparasitic c=3f
XCWG1 lg1 VSS cparasitic c=3f
XCWH1 lh1 VSS cparasitic c=3f
XCWG2 lg2 VSS cparasitic c=3f
XCWH2 lh2 VSS cparasitic c=3f

*---- latches (a22oi_1 + inv_1) and input gating: RWL[i] = q & PHE =
* !(qn | phen), one nor2_1 a row (one read-stack gate and the row's wire,
* ~3.5 fF); TE[k] the same into the threshold drivers; a row whose latch
* holds 0 keeps qn high and its nor2 does not switch. TEH through the same
* cell with one input tied low, so the half unit moves with the other plates.
XLi0   i0n IN0 lg0 i0q lh0 VDD VSS sg13g2_a22oi_1
XQi0   i0q i0n VDD VSS sg13g2_inv_1
XRi0   RWL0 i0n phen VDD VSS sg13g2_nor2_1
XLi1   i1n IN1 lg0 i1q lh0 VDD VSS sg13g2_a22oi_1
XQi1   i1q i1n VDD VSS sg13g2_inv_1
XRi1   RWL1 i1n phen VDD VSS sg13g2_nor2_1
XLi2   i2n IN2 lg0 i2q lh0 VDD VSS sg13g2_a22oi_1
XQi2   i2q i2n VDD VSS sg13g2_inv_1
XRi2   RWL2 i2n phen VDD VSS sg13g2_nor2_1
XLi3   i3n IN3 lg0 i3q lh0 VDD VSS sg13g2_a22oi_1
XQi3   i3q i3n VDD VSS sg13g2_inv_1
XRi3   RWL3 i3n phen VDD VSS sg13g2_nor2_1
XLi4   i4n IN4 lg0 i4q lh0 VDD VSS sg13g2_a22oi_1
XQi4   i4q i4n VDD VSS sg13g2_inv_1
XRi4   RWL4 i4n phen VDD VSS sg13g2_nor2_1
XLi5   i5n IN5 lg0 i5q lh0 VDD VSS sg13g2_a22oi_1
XQi5   i5q i5n VDD VSS sg13g2_inv_1
XRi5   RWL5 i5n phen VDD VSS sg13g2_nor2_1
XLi6   i6n IN6 lg0 i6q lh0 VDD VSS sg13g2_a22oi_1
XQi6   i6q i6n VDD VSS sg13g2_inv_1
XRi6   RWL6 i6n phen VDD VSS sg13g2_nor2_1
XLi7   i7n IN7 lg1 i7q lh1 VDD VSS sg13g2_a22oi_1
XQi7   i7q i7n VDD VSS sg13g2_inv_1
XRi7   RWL7 i7n phen VDD VSS sg13g2_nor2_1
XLi8   i8n IN8 lg1 i8q lh1 VDD VSS sg13g2_a22oi_1
XQi8   i8q i8n VDD VSS sg13g2_inv_1
XRi8   RWL8 i8n phen VDD VSS sg13g2_nor2_1
XLi9   i9n IN9 lg1 i9q lh1 VDD VSS sg13g2_a22oi_1
XQi9   i9q i9n VDD VSS sg13g2_inv_1
XRi9   RWL9 i9n phen VDD VSS sg13g2_nor2_1
XLi10  i10n IN10 lg1 i10q lh1 VDD VSS sg13g2_a22oi_1
XQi10  i10q i10n VDD VSS sg13g2_inv_1
XRi10  RWL10 i10n phen VDD VSS sg13g2_nor2_1
XLi11  i11n IN11 lg1 i11q lh1 VDD VSS sg13g2_a22oi_1
XQi11  i11q i11n VDD VSS sg13g2_inv_1
XRi11  RWL11 i11n phen VDD VSS sg13g2_nor2_1
XLi12  i12n IN12 lg1 i12q lh1 VDD VSS sg13g2_a22oi_1
XQi12  i12q i12n VDD VSS sg13g2_inv_1
XRi12  RWL12 i12n phen VDD VSS sg13g2_nor2_1
XLi13  i13n IN13 lg1 i13q lh1 VDD VSS sg13g2_a22oi_1
XQi13  i13q i13n VDD VSS sg13g2_inv_1
XRi13  RWL13 i13n phen VDD VSS sg13g2_nor2_1
XLi14  i14n IN14 lg2 i14q lh2 VDD VSS sg13g2_a22oi_1
XQi14  i14q i14n VDD VSS sg13g2_inv_1
XRi14  RWL14 i14n phen VDD VSS sg13g2_nor2_1
XLi15  i15n IN15 lg2 i15q lh2 VDD VSS sg13g2_a22oi_1
XQi15  i15q i15n VDD VSS sg13g2_inv_1
XRi15  RWL15 i15n phen VDD VSS sg13g2_nor2_1
XLt0   t0n THR0 lg2 t0q lh2 VDD VSS sg13g2_a22oi_1
XQt0   t0q t0n VDD VSS sg13g2_inv_1
XRt0   TE0 t0n phen VDD VSS sg13g2_nor2_1
XLt1   t1n THR1 lg2 t1q lh2 VDD VSS sg13g2_a22oi_1
XQt1   t1q t1n VDD VSS sg13g2_inv_1
XRt1   TE1 t1n phen VDD VSS sg13g2_nor2_1
XLt2   t2n THR2 lg2 t2q lh2 VDD VSS sg13g2_a22oi_1
XQt2   t2q t2n VDD VSS sg13g2_inv_1
XRt2   TE2 t2n phen VDD VSS sg13g2_nor2_1
XLt3   t3n THR3 lg2 t3q lh2 VDD VSS sg13g2_a22oi_1
XQt3   t3q t3n VDD VSS sg13g2_inv_1
XRt3   TE3 t3n phen VDD VSS sg13g2_nor2_1
XLts   tsn TEST lg2 tsq lh2 VDD VSS sg13g2_a22oi_1
XQts   tsq tsn VDD VSS sg13g2_inv_1
XTEH  TEH lo phen VDD VSS sg13g2_nor2_1
* TST: the trim's TEST switch and ~40 um of wire
XTST  TST tsq VDD VSS sg13g2_buf_1

*---- write driver: BL = !(WE & !WD), BLB = !(WE & WD). inv_4 (2.96 um NMOS)
* pulls a bit line low well past a cell's pull-up at ss, 1.0 V; with WE = 0
* both lines are held at VDD (no switching during compute cycles).
XWDB  wdb WD VDD VSS sg13g2_inv_1
XWL   bl_n WE wdb VDD VSS sg13g2_and2_1
XWR   blb_n WE WD VDD VSS sg13g2_and2_1
XBL   BL bl_n VDD VSS sg13g2_inv_4
XBLB  BLB blb_n VDD VSS sg13g2_inv_4
.ends lirmac_ctrl
