* lirmac: the macro (hand-written). One 16-row binary compute-in-memory
* column read by the trimmed double-tail comparator:
*
*   DOUT = 1  when  N = popcount(IN & W) >= T + 1,   T = THR[3:0].
*
* Blocks (the plan, sections 1 and 2):
*   lirmac_ctrl    kit standard cells: input latches, phases PHS/PHB/PHE,
*                  RWL = IN & PHE, TE = THR & PHE, TEH, CLKC, write driver,
*                  DOUT capture, TST = latched TEST
*   lirmac_column  16 bit cells and units, prech, thresh: SUM and REF
*   lirmac_comp    double tail (Jeon and Kim), INP = REF, INN = SUM, so OUTN
*                  falls (DOUT = 1) when V(REF) > V(SUM), i.e. N >= T + 1
*   lirmac_trim    5-bit trim on DIP/DIN from TRIM0..4; TEST (= TST) shorts
*                  INP to INN
*
* lirmac_split is the macro with the control logic's supply brought out
* apart (VDDL) so that a bench can read the logic's share of the power;
* lirmac ties VDDL to VDD and is the macro.
*
* Estimated wire loads between the blocks (kit cparasitic, ~0.1 fF/um of
* Metal2 with fringe; the column sits between ctrl on its left and the
* comparator at its foot, the trim against the comparator):
*   SUM, REF   column foot to the comparator's input pair, ~20 um: 2 fF each,
*              equal, so REF still copies SUM (R4)
*   CLKC       ctrl to the comparator, ~30 um: 3 fF
*   OUTP, OUTN comparator to ctrl, ~30 um: 3 fF each, equal
*   TE0..3, TEH ctrl to the threshold drivers at the column's foot, ~20 um:
*              2 fF each
*   TST        ctrl to the trim's TEST switch, ~40 um: 4 fF
*   DIP, DIN   comparator to the trim beside it, ~5 um: 0.5 fF each, equal
*   RWL, BL, BLB, PHS/PHSB/PHBB: the column and prech carry these already.

.subckt lirmac_split VDD VDDL VSS VCM CLK IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8
+ IN9 IN10 IN11 IN12 IN13 IN14 IN15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WD WE THR0 THR1 THR2 THR3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST DOUT

xctrl CLK IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14
+ IN15 THR0 THR1 THR2 THR3 TEST WE WD OUTP OUTN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 TE0 TE1 TE2 TE3 TEH PHS PHSB PHB PHBB CLKC TST BL BLB DOUT
+ VDDL VSS lirmac_ctrl

xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12
+ WWL13 WWL14 WWL15 BL BLB RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9
+ RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PHS PHSB PHB PHBB TE0 TE1 TE2 TE3 TEH
+ VCM SUM REF VDD VSS lirmac_column

* comparator: INP = REF, INN = SUM
xcomp CLKC REF SUM DIP DIN OUTP OUTN VDD VSS lirmac_comp

* trim on the Di nodes; TEST = latched TEST; INP/INN = REF/SUM
xtrim DIP DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TST REF SUM VDD VSS lirmac_trim

* estimated wire loads between the blocks (basis in the header)
xcwsum  SUM  VSS cparasitic c=2f
xcwref  REF  VSS cparasitic c=2f
xcwclkc CLKC VSS cparasitic c=3f
xcwoutp OUTP VSS cparasitic c=3f
xcwoutn OUTN VSS cparasitic c=3f
xcwte0  TE0  VSS cparasitic c=2f
xcwte1  TE1  VSS cparasitic c=2f
xcwte2  TE2  VSS cparasitic c=2f
xcwte3  TE3  VSS cparasitic c=2f
xcwteh  TEH  VSS cparasitic c=2f
xcwtst  TST  VSS cparasitic c=4f
xcwdip  DIP  VSS cparasitic c=0.5f
xcwdin  DIN  VSS cparasitic c=0.5f
.ends lirmac_split

.subckt lirmac VDD VSS VCM CLK IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10
+ IN11 IN12 IN13 IN14 IN15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9
+ WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WD WE THR0 THR1 THR2 THR3 TRIM0 TRIM1
+ TRIM2 TRIM3 TRIM4 TEST DOUT
xm VDD VDD VSS VCM CLK IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12
+ IN13 IN14 IN15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11
+ WWL12 WWL13 WWL14 WWL15 WD WE THR0 THR1 THR2 THR3 TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 TEST DOUT lirmac_split
.ends lirmac
