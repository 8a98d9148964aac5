.subckt lirmac_ctrl CLK IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11
+ IN12 IN13 IN14 IN15 THR0 THR1 THR2 THR3 TEST WE WD OUTP OUTN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 TE0 TE1 TE2 TE3 TEH PHS PHSB PHB PHBB CLKC TST BL BLB DOUT
+ VDD VSS

* RUN LATCH
* Reset wins. CLK high and DONE high never meet, because DONE rises after the
* strobe and falls with CLKC.
XRUNN runn CLK r0 VDD VSS sg13g2_nor2_1
XDONE done decn fbn VDD VSS sg13g2_nand2_1
XRUN  r0 runn done VDD VSS sg13g2_nor2_1

* PHASE CHAIN
XD1   r1 r0 VDD VSS sg13g2_dlygate4sd3_1
XD2   r2 r1 VDD VSS sg13g2_dlygate4sd3_1

* PHS
* Both VCM switches see the same edge, so a slow one lands alike on SUM and REF.
XPHSN phs_i r0 r2 VDD VSS sg13g2_nor2_1
XPHS  PHS phs_i VDD VSS sg13g2_buf_1
XPHSB PHSB phs_i VDD VSS sg13g2_inv_1

* PHB
XPB1  pb1 r1 VDD VSS sg13g2_buf_1
XPB2  pb2 pb1 VDD VSS sg13g2_buf_1
XPHBB PHBB pb2 VDD VSS sg13g2_buf_1
XPHB  PHB PHBB VDD VSS sg13g2_inv_1

* PHE
* PHE is held off in TEST, so the shorted inputs stay at VCM.
XTSTB tstb tsq VDD VSS sg13g2_inv_1
XPHEA pn0 r0 r2 tstb VDD VSS sg13g2_nand3_1
XPHE  phen pn0 VDD VSS sg13g2_buf_2
* phen wire over the 16 rows
XCW1  phen VSS cparasitic c=10f
XLO   lo VDD VSS sg13g2_tielo

* CLKC
XCK   clkc_i CLK PHS VDD VSS sg13g2_nor2_1
XCKB  CLKC clkc_i VDD VSS sg13g2_buf_2

* FALLBACK
* A chain of stacked gates with inputs tied, each stage slow in the arming
* direction and fast in reset. A decision or CLKC falling resets it within a
* stage or two, so no per-stage AND is needed.
XF1   f1 decn decn CLKC CLKC VDD VSS sg13g2_nand4_1
XF2   f2 f1 f1 f1 f1 VDD VSS sg13g2_nor4_1
XF3   f3 f2 f2 f2 f2 VDD VSS sg13g2_nand4_1
XF4   f4 f3 f3 f3 f3 VDD VSS sg13g2_nor4_1
XF5   f5 f4 f4 f4 f4 VDD VSS sg13g2_nand4_1
XF6   fbn f5 VDD VSS sg13g2_dlygate4sd2_1
* fallback flag, read by the column bench
XFB   fb fbn VDD VSS sg13g2_inv_1

* DECISION
* Each comparator output sees an inv_1, a nand2_1 and a nand2_2 input, the same
* on both sides, so the latch's two nodes are loaded alike.
XOPB  opb OUTP VDD VSS sg13g2_inv_1
XONB  onb OUTN VDD VSS sg13g2_inv_1
XDEC  decn opb onb VDD VSS sg13g2_xnor2_1

* DOUT LATCH
* NAND SR latch straight on the comparator's outputs, which rest high in reset.
* DOUT is a second copy of q's gate, so it rises one gate after OUTN falls and
* falls two after OUTP falls, and the pin's load stays off the latch.
XSRQ  q OUTN qb VDD VSS sg13g2_nand2_1
XSRQB qb OUTP q VDD VSS sg13g2_nand2_1
* nand2_2: drives the 10 fF pin load
XDOUT DOUT OUTN qb VDD VSS sg13g2_nand2_2
* dummy, output held high: OUTP's match of XDOUT's input
XDUM  dum OUTP lo VDD VSS sg13g2_nand2_2

* INPUT LATCH CLOCKS
* G and H come from a cross-coupled NAND pair per group, so they overlap high
* at each change and a stored 1 is never left with both low.
XO    o CLK PHSB VDD VSS sg13g2_nor2_2
XON   on o VDD VSS sg13g2_inv_2
XLG0  lg0 on lh0 VDD VSS sg13g2_nand2_2
XLH0  lh0 o lg0 VDD VSS sg13g2_nand2_2
XLG1  lg1 on lh1 VDD VSS sg13g2_nand2_2
XLH1  lh1 o lg1 VDD VSS sg13g2_nand2_2
XLG2  lg2 on lh2 VDD VSS sg13g2_nand2_2
XLH2  lh2 o lg2 VDD VSS sg13g2_nand2_2
* G and H wires along seven latches
XCWG0 lg0 VSS cparasitic c=3f
XCWH0 lh0 VSS cparasitic c=3f
XCWG1 lg1 VSS cparasitic c=3f
XCWH1 lh1 VSS cparasitic c=3f
XCWG2 lg2 VSS cparasitic c=3f
XCWH2 lh2 VSS cparasitic c=3f

* INPUT LATCHES AND GATING
* RWL[i] = q & PHE from the latch's inverted node, so a row holding 0 does not switch.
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
* TEH moves with the other threshold plates
XTEH  TEH lo phen VDD VSS sg13g2_nor2_1
* TEST switch drive
XTST  TST tsq VDD VSS sg13g2_buf_1

* WRITE DRIVER
* Both bit lines sit at VDD while WE = 0.
XWDB  wdb WD VDD VSS sg13g2_inv_1
XWL   bl_n WE wdb VDD VSS sg13g2_and2_1
XWR   blb_n WE WD VDD VSS sg13g2_and2_1
XBL   BL bl_n VDD VSS sg13g2_inv_4
XBLB  BLB blb_n VDD VSS sg13g2_inv_4
.ends lirmac_ctrl
