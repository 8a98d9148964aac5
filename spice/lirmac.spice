.subckt lirmac_split VDD VDDL VSS VCM CLK IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8
+ IN9 IN10 IN11 IN12 IN13 IN14 IN15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WD WE THR0 THR1 THR2 THR3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST DOUT

* CONTROL
* lirmac_split brings the logic's supply out as VDDL for the power bench.
xctrl CLK IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14
+ IN15 THR0 THR1 THR2 THR3 TEST WE WD OUTP OUTN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 TE0 TE1 TE2 TE3 TEH PHS PHSB PHB PHBB CLKC TST BL BLB DOUT
+ VDDL VSS lirmac_ctrl

* COLUMN
xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12
+ WWL13 WWL14 WWL15 BL BLB RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9
+ RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PHS PHSB PHB PHBB TE0 TE1 TE2 TE3 TEH
+ VCM SUM REF VDD VSS lirmac_column

* COMPARATOR AND TRIM
* INP = REF and INN = SUM, so OUTN falls (DOUT = 1) when N >= T + 1.
xcomp CLKC REF SUM DIP DIN OUTP OUTN VDD VSS lirmac_comp

xtrim DIP DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TST REF SUM VDD VSS lirmac_trim

* WIRES BETWEEN BLOCKS
* Estimated at 0.1 fF/um of Metal2. SUM and REF get equal loads, so REF still
* copies SUM.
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

* MACRO
.subckt lirmac VDD VSS VCM CLK IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10
+ IN11 IN12 IN13 IN14 IN15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9
+ WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WD WE THR0 THR1 THR2 THR3 TRIM0 TRIM1
+ TRIM2 TRIM3 TRIM4 TEST DOUT
xm VDD VDD VSS VCM CLK IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12
+ IN13 IN14 IN15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11
+ WWL12 WWL13 WWL14 WWL15 WD WE THR0 THR1 THR2 THR3 TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 TEST DOUT lirmac_split
.ends lirmac
