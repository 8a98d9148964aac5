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
* PHE waits for two more delay cells, so it rises after t_V even at ff,
* 1.32 V, -40 C. It is held off in TEST, so the shorted inputs stay at VCM.
XD3   r3 r2 VDD VSS sg13g2_dlygate4sd3_1
XD4   r4 r3 VDD VSS sg13g2_dlygate4sd3_1
XTSTB tstb TEST VDD VSS sg13g2_inv_1
XPHEA pn0 r0 r4 tstb VDD VSS sg13g2_nand3_1
XPHE  PHE pn0 VDD VSS sg13g2_inv_2
* PHE wire over the 16 rows
XCW1  PHE VSS cparasitic c=10f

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
* The comparator's outputs see only these two inverters, whose input load is
* the same whatever the latch holds (design note L13).
XOPB  opb OUTP VDD VSS sg13g2_inv_4
XONB  onb OUTN VDD VSS sg13g2_inv_4
XDEC  decn opb onb VDD VSS sg13g2_xnor2_1

* DOUT LATCH
* NOR SR latch on the inverted outputs, which rest low in reset. DOUT is a
* second copy of q's gate, so it falls one gate after opb rises and rises two
* after onb rises, and the pin's load stays off the latch.
XSRQB qb onb q VDD VSS sg13g2_nor2_2
XSRQ  q opb qb VDD VSS sg13g2_nor2_1
* nor2_2: drives the 10 fF pin load
XDOUT DOUT opb qb VDD VSS sg13g2_nor2_2

* INPUT GATING
* IN and THR come straight from the host, valid from CLK rise + 1.0 ns, so
* RWL[i] = IN[i] & PHE and TE[k] = THR[k] & PHE; PHE rises only after that.
XRi0  RWL0  IN0  PHE VDD VSS sg13g2_and2_1
XRi1  RWL1  IN1  PHE VDD VSS sg13g2_and2_1
XRi2  RWL2  IN2  PHE VDD VSS sg13g2_and2_1
XRi3  RWL3  IN3  PHE VDD VSS sg13g2_and2_1
XRi4  RWL4  IN4  PHE VDD VSS sg13g2_and2_1
XRi5  RWL5  IN5  PHE VDD VSS sg13g2_and2_1
XRi6  RWL6  IN6  PHE VDD VSS sg13g2_and2_1
XRi7  RWL7  IN7  PHE VDD VSS sg13g2_and2_1
XRi8  RWL8  IN8  PHE VDD VSS sg13g2_and2_1
XRi9  RWL9  IN9  PHE VDD VSS sg13g2_and2_1
XRi10 RWL10 IN10 PHE VDD VSS sg13g2_and2_1
XRi11 RWL11 IN11 PHE VDD VSS sg13g2_and2_1
XRi12 RWL12 IN12 PHE VDD VSS sg13g2_and2_1
XRi13 RWL13 IN13 PHE VDD VSS sg13g2_and2_1
XRi14 RWL14 IN14 PHE VDD VSS sg13g2_and2_1
XRi15 RWL15 IN15 PHE VDD VSS sg13g2_and2_1
XRt0  TE0   THR0 PHE VDD VSS sg13g2_and2_1
XRt1  TE1   THR1 PHE VDD VSS sg13g2_and2_1
XRt2  TE2   THR2 PHE VDD VSS sg13g2_and2_1
XRt3  TE3   THR3 PHE VDD VSS sg13g2_and2_1
* TEH moves with the other threshold plates
XTEH  TEH   hi   PHE VDD VSS sg13g2_and2_1
XHI   hi VDD VSS sg13g2_tiehi

* TEST
* TEST is static through a test sequence, so it needs no latch.
XTST  TST TEST VDD VSS sg13g2_buf_1

* WRITE DRIVER
* Both bit lines sit at VDD while WE = 0.
XWDB  wdb WD VDD VSS sg13g2_inv_1
XWL   bl_n WE wdb VDD VSS sg13g2_and2_1
XWR   blb_n WE WD VDD VSS sg13g2_and2_1
XBL   BL bl_n VDD VSS sg13g2_inv_4
XBLB  BLB blb_n VDD VSS sg13g2_inv_4
.ends lirmac_ctrl
