v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lirmac_bitcell: 8T cell of the compute column (hand-written).
6T store (Q, QB) written from BL/BLB through two NMOS gated by WWL;
decoupled read stack BP -[RWL]- X -[Q]- VSS pulls the bottom plate BP to 0
when RWL = 1 and Q = 1. Q only gates the stack: it never sees BP.
Ports: WWL BL BLB RWL BP VDD VSS.} 0 -560 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=WWL}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=BL}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=BLB}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=RWL}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=BP}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
T {Storage inverters: minimum pull-ups (0.15/0.13) so that the
access devices win a write at sf, -40 C, 1.0 V; pull-downs 0.3/0.13.
End diffusions W x 0.34 um, perimeter 2(W + 0.34 um).} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MNQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {lab_pin.sym} 220 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 220 -270 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 220 -300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MNQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 220 -180 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 220 -120 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -150 0 0 {name=l16 lab=VSS}
T {Write access 0.3/0.13: 2x the pull-up's width
and ~5x its current at sf, -40 C, 1.0 V.} 400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MAQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 420 -180 0 0 {name=l17 lab=BL}
C {lab_pin.sym} 380 -150 0 0 {name=l18 lab=WWL}
C {lab_pin.sym} 420 -120 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 420 -150 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MAQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 620 -180 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 580 -150 0 0 {name=l22 lab=WWL}
C {lab_pin.sym} 620 -120 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=VSS}
T {Read stack 0.6/0.13 each: 50 uA at BP = 0.5 V at sf, -40 C, 1.0 V,
6:1 over the prech keeper (8 uA), so it wins at least 4:1 (R2);
discharges BP (Cu 20 fF + wire) in about 0.5 ns at ss, 1.0 V.
X is a shared diffusion, counted here as two full end diffusions.} 800 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=MRW l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {lab_pin.sym} 820 -180 0 0 {name=l25 lab=BP}
C {lab_pin.sym} 780 -150 0 0 {name=l26 lab=RWL}
C {lab_pin.sym} 820 -120 0 0 {name=l27 lab=X}
C {lab_pin.sym} 820 -150 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MRQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 820 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=VSS}
T {Wire loads: Q and QB run about 2 um inside the cell
on Metal1 (~0.1 fF/um with fringe): 0.2 fF each to VSS.} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 100 0 0 {name=CWQ model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 0 130 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 100 0 0 {name=CWQB model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l35 lab=QB}
C {lab_pin.sym} 200 130 0 0 {name=l36 lab=VSS}
