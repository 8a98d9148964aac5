* lirmac_ctrl: control logic of the lirmac macro, built of the kit's standard
* cells (sg13g2_stdcell, sg13_lv devices). Hand-written.
*
* One 20 ns cycle (the plan, section 4). RUN (r0) and its delayed copies
* r1..r4, one delay D apart, make every phase:
*   CLK rises    input latches (IN, THR, TEST) close; RUN is set;
*                PHS opens at r0, PHB at r1 (D later), PHE at r2 (2 D):
*                RWL[i] = IN[i] & PHE, TE[k] = THR[k] & PHE, TEH = PHE.
*   CLK falls    CLKC = !CLK & r4 rises: the strobe. Nothing else moves.
*   decision     OUTP != OUTN (or the fallback, ~4 ns after the strobe at ss,
*                125 C): DOUT is taken by an SR latch straight from the
*                comparator's outputs; DONE clears RUN: PHE falls at once
*                (r0), PHB closes at r2 (2 D later), PHS at r3 (3 D), CLKC
*                falls at r4 (4 D; reset kickback lands on held lines) and
*                the input latches open again with it.
* D is one sg13g2_dlygate4sd3_1: 0.26 ns at ff, 1.32 V, -40 C (the shortest)
* and 0.54 .. 0.69 ns at ss, 1.0 V; every step is D or 2 D less the skew of
* the gates after the taps (< 0.1 ns), so >= 0.2 ns everywhere. Opening
* takes 2 D (<= 1.5 ns at ss), leaving > 7 ns for the line to settle.
* DONE is released only when the comparator is back in reset (CLKC low,
* OUTP = OUTN = VDD) and the fallback's AND has fallen with CLKC, about
* 4 D + 0.5 ns after the decision: long before the next CLK rise.
* In TEST, PHE is held off: the plates stay still and the shorted inputs
* stay at VCM; PHS, PHB and CLKC run as usual. TST = latched TEST.
* Write driver: BL = WD, BLB = !WD while WE = 1, both high otherwise.
* Polarities: PHS = 1 and PHB = 1 precharge; PHSB, PHBB their complements.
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

*---- RUN: set at CLK rise, cleared (and held clear) while DONE is high.
* D is tied high; the reset is asynchronous, so RUN falls one cell after the
* decision whatever CLK does.
XTHI  one VDD VSS sg13g2_tiehi
XRUN  r0 r0n CLK one rstb VDD VSS sg13g2_dfrbp_1

*---- phase chain r0 -> r1 -> r2 -> r3 -> r4, one D (dlygate4sd3_1) each,
* both edges. sd3 is the kit's cheapest delay per ns (about 5 fJ/ns).
XD1   r1 r0 VDD VSS sg13g2_dlygate4sd3_1
XD2   r2 r1 VDD VSS sg13g2_dlygate4sd3_1
XD3   r3 r2 VDD VSS sg13g2_dlygate4sd3_1
XD4   r4 r3 VDD VSS sg13g2_dlygate4sd3_1

*---- PHS: open (0) from r0 rise to r3 fall. The switch pair VCM->SUM and
* VCM->REF is one gate load each side (PHS on the NMOS, PHSB on the PMOS);
* buf_2 and inv_2 from one NOR keep the two edges within one stage.
XPHSN phs_i r0 r3 VDD VSS sg13g2_nor2_1
XPHS  PHS phs_i VDD VSS sg13g2_buf_2
XPHSB PHSB phs_i VDD VSS sg13g2_inv_2

*---- PHB: open (0) from r1 rise to r2 fall: D after PHS opens, 2 D after
* PHE falls. PHBB drives the 16 plate-precharge PMOS gates of prech: inv_4.
XPHBN phb_i r1 r2 VDD VSS sg13g2_nor2_1
XPHB  PHB phb_i VDD VSS sg13g2_buf_2
XPHBB PHBB phb_i VDD VSS sg13g2_inv_4

*---- PHE = r0 & r2 & !TST: rises 2 D after RUN, falls one AND after DONE.
* buf_4 drives the 21 AND gates below and the estimated wire over the rows.
XTSTB tstb tst_l VDD VSS sg13g2_inv_1
XPHEA phe_i r0 r2 tstb VDD VSS sg13g2_and3_1
XPHE  phe phe_i VDD VSS sg13g2_buf_4
* wire load: PHE runs the height of the 16 rows (about 60 um of Metal2 at
* ~0.13 fF/um) plus local hook-ups: 10 fF
XCW1  phe VSS cparasitic c=10f

*---- CLKC = !CLK & r4: rises at CLK fall (r4 is high by then), falls 4 D
* after DONE. buf_4 drives the comparator's clocked devices.
XR4B  r4b r4 VDD VSS sg13g2_inv_1
XCKN  clkc_i CLK r4b VDD VSS sg13g2_nor2_1
XCKB  CLKC clkc_i VDD VSS sg13g2_buf_4

*---- fallback: fb = fin & fin delayed by six D, fin = CLKC & !dec. fb rises
* ~4 ns after the strobe at ss, 125 C, 1.0 V (6 x 0.67 ns, measured on the
* cell) and 1.6 ns at ff, -40 C, still longer than a decision there, and only
* when no decision came: a decision drops fin, so the pulse that is already
* in the chain finds fin low at the end. After a fallback fin stays high, so
* fb holds RUN clear until CLKC falls (4 D); fb falls with it.
XFIN  fin dec clkc_i VDD VSS sg13g2_nor2b_1
XF1   f1 fin VDD VSS sg13g2_dlygate4sd3_1
XF2   f2 f1 VDD VSS sg13g2_dlygate4sd3_1
XF3   f3 f2 VDD VSS sg13g2_dlygate4sd3_1
XF4   f4 f3 VDD VSS sg13g2_dlygate4sd3_1
XF5   f5 f4 VDD VSS sg13g2_dlygate4sd3_1
XF6   f6 f5 VDD VSS sg13g2_dlygate4sd3_1
XFB   fb fin f6 VDD VSS sg13g2_and2_1

*---- decision: one inv_1 on each comparator output (the only load the
* comparator sees, ~3 fF each, matched), XOR = one output fell and the other
* did not (a common dip of both does not count).
XOPB  opb OUTP VDD VSS sg13g2_inv_1
XONB  onb OUTN VDD VSS sg13g2_inv_1
XDEC  dec opb onb VDD VSS sg13g2_xor2_1
* DONE = dec | fb; rstb = !DONE clears RUN
XRST  rstb dec fb VDD VSS sg13g2_nor2_1

*---- DOUT: NOR SR latch set when OUTN fell (V(INP=REF) > V(INN=SUM), so
* N >= T + 1), reset when OUTP fell; it holds through reset and fallback
* until the next decision. A common dip of both resolves to the output that
* stays low.
XSRQ  q opb qb VDD VSS sg13g2_nor2_1
XSRQB qb onb q VDD VSS sg13g2_nor2_1
XDOUT DOUT q VDD VSS sg13g2_buf_2

*---- input latches: transparent (G = 1) while CLK is low and the cycle is
* over (r4 low); closed from CLK rise (one NOR) until 4 D after DONE, so IN
* and THR may change 0.5 ns after CLK rise or at CLK fall (R1).
* Three nor2_2, seven latch gates each (about 2 fF a gate).
XGA   ga CLK r4 VDD VSS sg13g2_nor2_2
XGB   gb CLK r4 VDD VSS sg13g2_nor2_2
XGC   gc CLK r4 VDD VSS sg13g2_nor2_2
* wire load: each gate branch spans about a third of the row pitch stack,
* ~25 um of Metal2: 4 fF each
XCW2  ga VSS cparasitic c=4f
XCW3  gb VSS cparasitic c=4f
XCW4  gc VSS cparasitic c=4f

XLI0  in_l0 IN0 ga VDD VSS sg13g2_dlhq_1
XLI1  in_l1 IN1 ga VDD VSS sg13g2_dlhq_1
XLI2  in_l2 IN2 ga VDD VSS sg13g2_dlhq_1
XLI3  in_l3 IN3 ga VDD VSS sg13g2_dlhq_1
XLI4  in_l4 IN4 ga VDD VSS sg13g2_dlhq_1
XLI5  in_l5 IN5 ga VDD VSS sg13g2_dlhq_1
XLI6  in_l6 IN6 ga VDD VSS sg13g2_dlhq_1
XLI7  in_l7 IN7 gb VDD VSS sg13g2_dlhq_1
XLI8  in_l8 IN8 gb VDD VSS sg13g2_dlhq_1
XLI9  in_l9 IN9 gb VDD VSS sg13g2_dlhq_1
XLI10 in_l10 IN10 gb VDD VSS sg13g2_dlhq_1
XLI11 in_l11 IN11 gb VDD VSS sg13g2_dlhq_1
XLI12 in_l12 IN12 gb VDD VSS sg13g2_dlhq_1
XLI13 in_l13 IN13 gb VDD VSS sg13g2_dlhq_1
XLI14 in_l14 IN14 gc VDD VSS sg13g2_dlhq_1
XLI15 in_l15 IN15 gc VDD VSS sg13g2_dlhq_1
XLT0  thr_l0 THR0 gc VDD VSS sg13g2_dlhq_1
XLT1  thr_l1 THR1 gc VDD VSS sg13g2_dlhq_1
XLT2  thr_l2 THR2 gc VDD VSS sg13g2_dlhq_1
XLT3  thr_l3 THR3 gc VDD VSS sg13g2_dlhq_1
XLTS  tst_l TEST gc VDD VSS sg13g2_dlhq_1
XTST  TST tst_l VDD VSS sg13g2_buf_1

*---- input gating: one and2_1 a row drives its RWL (one read-stack gate and
* the row's wire); TE the threshold drivers; TEH through the same cell with
* one input tied high, so the half unit moves with the other plates.
XRW0  RWL0 in_l0 phe VDD VSS sg13g2_and2_1
XRW1  RWL1 in_l1 phe VDD VSS sg13g2_and2_1
XRW2  RWL2 in_l2 phe VDD VSS sg13g2_and2_1
XRW3  RWL3 in_l3 phe VDD VSS sg13g2_and2_1
XRW4  RWL4 in_l4 phe VDD VSS sg13g2_and2_1
XRW5  RWL5 in_l5 phe VDD VSS sg13g2_and2_1
XRW6  RWL6 in_l6 phe VDD VSS sg13g2_and2_1
XRW7  RWL7 in_l7 phe VDD VSS sg13g2_and2_1
XRW8  RWL8 in_l8 phe VDD VSS sg13g2_and2_1
XRW9  RWL9 in_l9 phe VDD VSS sg13g2_and2_1
XRW10 RWL10 in_l10 phe VDD VSS sg13g2_and2_1
XRW11 RWL11 in_l11 phe VDD VSS sg13g2_and2_1
XRW12 RWL12 in_l12 phe VDD VSS sg13g2_and2_1
XRW13 RWL13 in_l13 phe VDD VSS sg13g2_and2_1
XRW14 RWL14 in_l14 phe VDD VSS sg13g2_and2_1
XRW15 RWL15 in_l15 phe VDD VSS sg13g2_and2_1
XTE0  TE0 thr_l0 phe VDD VSS sg13g2_and2_1
XTE1  TE1 thr_l1 phe VDD VSS sg13g2_and2_1
XTE2  TE2 thr_l2 phe VDD VSS sg13g2_and2_1
XTE3  TE3 thr_l3 phe VDD VSS sg13g2_and2_1
XTEH  TEH one phe VDD VSS sg13g2_and2_1

*---- write driver: BL = !(WE & !WD), BLB = !(WE & WD). inv_4 (2.96 um NMOS)
* pulls a bit line low well past a cell's pull-up at ss, 1.0 V; with WE = 0
* both lines are held at VDD.
XWDB  wdb WD VDD VSS sg13g2_inv_1
XWL   bl_n WE wdb VDD VSS sg13g2_and2_1
XWR   blb_n WE WD VDD VSS sg13g2_and2_1
XBL   BL bl_n VDD VSS sg13g2_inv_4
XBLB  BLB blb_n VDD VSS sg13g2_inv_4
.ends lirmac_ctrl
