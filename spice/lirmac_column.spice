.subckt lirmac_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10
+ WWL11 WWL12 WWL13 WWL14 WWL15 BL BLB RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PHS PHSB PHB PHBB TE0 TE1 TE2
+ TE3 TEH VCM SUM REF VDD VSS

* BIT CELLS
xcell0  WWL0  BL BLB RWL0  BP0  VDD VSS lirmac_bitcell
xcell1  WWL1  BL BLB RWL1  BP1  VDD VSS lirmac_bitcell
xcell2  WWL2  BL BLB RWL2  BP2  VDD VSS lirmac_bitcell
xcell3  WWL3  BL BLB RWL3  BP3  VDD VSS lirmac_bitcell
xcell4  WWL4  BL BLB RWL4  BP4  VDD VSS lirmac_bitcell
xcell5  WWL5  BL BLB RWL5  BP5  VDD VSS lirmac_bitcell
xcell6  WWL6  BL BLB RWL6  BP6  VDD VSS lirmac_bitcell
xcell7  WWL7  BL BLB RWL7  BP7  VDD VSS lirmac_bitcell
xcell8  WWL8  BL BLB RWL8  BP8  VDD VSS lirmac_bitcell
xcell9  WWL9  BL BLB RWL9  BP9  VDD VSS lirmac_bitcell
xcell10 WWL10 BL BLB RWL10 BP10 VDD VSS lirmac_bitcell
xcell11 WWL11 BL BLB RWL11 BP11 VDD VSS lirmac_bitcell
xcell12 WWL12 BL BLB RWL12 BP12 VDD VSS lirmac_bitcell
xcell13 WWL13 BL BLB RWL13 BP13 VDD VSS lirmac_bitcell
xcell14 WWL14 BL BLB RWL14 BP14 VDD VSS lirmac_bitcell
xcell15 WWL15 BL BLB RWL15 BP15 VDD VSS lirmac_bitcell

* UNIT CAPACITORS
* cap_cmim 3.6 x 3.6 um, 20.0 fF, top plate on SUM
xcu0  SUM BP0  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu1  SUM BP1  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu2  SUM BP2  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu3  SUM BP3  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu4  SUM BP4  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu5  SUM BP5  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu6  SUM BP6  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu7  SUM BP7  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu8  SUM BP8  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu9  SUM BP9  cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu10 SUM BP10 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu11 SUM BP11 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu12 SUM BP12 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu13 SUM BP13 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu14 SUM BP14 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcu15 SUM BP15 cap_cmim w=3.6e-6 l=3.6e-6 m=1

* PRECHARGE, HOLDS AND REF REPLICA
* RWL[i] also gates the row's hold PMOS, so an unselected plate sits hard on
* VDD through the strobe.
xprech PHS PHSB PHB PHBB VCM SUM REF BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9
+ BP10 BP11 BP12 BP13 BP14 BP15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8
+ RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS lirmac_prech

* THRESHOLD ARRAY
xthresh TE0 TE1 TE2 TE3 TEH SUM VDD VSS lirmac_thresh

* WIRE LOADS
* Estimated at 0.1 fF/um on a 4.6 um row pitch. SUM's 15 fF has an equal dummy
* on REF in lirmac_prech, so change both together.
xcwsum SUM VSS cparasitic c=15f
xcwbl  BL  VSS cparasitic c=8.4f
xcwblb BLB VSS cparasitic c=8.4f
xcwwwl0  WWL0  VSS cparasitic c=2.3f
xcwwwl1  WWL1  VSS cparasitic c=2.3f
xcwwwl2  WWL2  VSS cparasitic c=2.3f
xcwwwl3  WWL3  VSS cparasitic c=2.3f
xcwwwl4  WWL4  VSS cparasitic c=2.3f
xcwwwl5  WWL5  VSS cparasitic c=2.3f
xcwwwl6  WWL6  VSS cparasitic c=2.3f
xcwwwl7  WWL7  VSS cparasitic c=2.3f
xcwwwl8  WWL8  VSS cparasitic c=2.3f
xcwwwl9  WWL9  VSS cparasitic c=2.3f
xcwwwl10 WWL10 VSS cparasitic c=2.3f
xcwwwl11 WWL11 VSS cparasitic c=2.3f
xcwwwl12 WWL12 VSS cparasitic c=2.3f
xcwwwl13 WWL13 VSS cparasitic c=2.3f
xcwwwl14 WWL14 VSS cparasitic c=2.3f
xcwwwl15 WWL15 VSS cparasitic c=2.3f
xcwrwl0  RWL0  VSS cparasitic c=2.3f
xcwrwl1  RWL1  VSS cparasitic c=2.3f
xcwrwl2  RWL2  VSS cparasitic c=2.3f
xcwrwl3  RWL3  VSS cparasitic c=2.3f
xcwrwl4  RWL4  VSS cparasitic c=2.3f
xcwrwl5  RWL5  VSS cparasitic c=2.3f
xcwrwl6  RWL6  VSS cparasitic c=2.3f
xcwrwl7  RWL7  VSS cparasitic c=2.3f
xcwrwl8  RWL8  VSS cparasitic c=2.3f
xcwrwl9  RWL9  VSS cparasitic c=2.3f
xcwrwl10 RWL10 VSS cparasitic c=2.3f
xcwrwl11 RWL11 VSS cparasitic c=2.3f
xcwrwl12 RWL12 VSS cparasitic c=2.3f
xcwrwl13 RWL13 VSS cparasitic c=2.3f
xcwrwl14 RWL14 VSS cparasitic c=2.3f
xcwrwl15 RWL15 VSS cparasitic c=2.3f
xcwbp0  BP0  VSS cparasitic c=1.2f
xcwbp1  BP1  VSS cparasitic c=1.2f
xcwbp2  BP2  VSS cparasitic c=1.2f
xcwbp3  BP3  VSS cparasitic c=1.2f
xcwbp4  BP4  VSS cparasitic c=1.2f
xcwbp5  BP5  VSS cparasitic c=1.2f
xcwbp6  BP6  VSS cparasitic c=1.2f
xcwbp7  BP7  VSS cparasitic c=1.2f
xcwbp8  BP8  VSS cparasitic c=1.2f
xcwbp9  BP9  VSS cparasitic c=1.2f
xcwbp10 BP10 VSS cparasitic c=1.2f
xcwbp11 BP11 VSS cparasitic c=1.2f
xcwbp12 BP12 VSS cparasitic c=1.2f
xcwbp13 BP13 VSS cparasitic c=1.2f
xcwbp14 BP14 VSS cparasitic c=1.2f
xcwbp15 BP15 VSS cparasitic c=1.2f
.ends lirmac_column
