v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lirmac_bitcell: 8T cell of the compute column
6T store (Q, QB) written from BL and BLB while WWL = 1. The decoupled read stack
pulls the bottom plate BP to VSS when RWL = 1 and Q = 1; Q only gates the stack.
Junction areas: W x 0.34 um an end diffusion, perimeter 2(W + 0.34 um).} -620 -480 0 0 0.3 0.3 {}
N -620 -200 360 -200 {lab=WWL}
N 360 -200 360 -90 {lab=WWL}
N 340 -90 360 -90 {lab=WWL}
N -360 -200 -360 -90 {lab=WWL}
N -360 -90 -340 -90 {lab=WWL}
N -620 -240 -400 -240 {lab=RWL}
N -400 -240 -400 -130 {lab=RWL}
N -440 -130 -400 -130 {lab=RWL}
N -300 -280 -300 -120 {lab=BL}
N 300 -280 300 -120 {lab=BLB}
N -480 -280 -480 -160 {lab=BP}
N -480 -100 -480 -70 {lab=X}
N -80 -160 140 -160 {lab=VDD}
N -80 -160 -80 -130 {lab=VDD}
N 80 -160 80 -130 {lab=VDD}
N -80 -130 -80 -100 {lab=VDD}
N 80 -130 80 -100 {lab=VDD}
N -480 80 340 80 {lab=VSS}
N -480 -10 -480 80 {lab=VSS}
N -480 -40 -480 -10 {lab=VSS}
N -80 50 -80 80 {lab=VSS}
N 80 50 80 80 {lab=VSS}
N -80 20 -80 50 {lab=VSS}
N 80 20 80 50 {lab=VSS}
N -260 50 -260 80 {lab=VSS}
N 260 50 260 80 {lab=VSS}
N -300 -90 -230 -90 {lab=VSS}
N 230 -90 300 -90 {lab=VSS}
N -480 -130 -560 -130 {lab=VSS}
N -80 -70 -80 -10 {lab=Q}
N -440 -40 -80 -40 {lab=Q}
N -300 -60 -300 -40 {lab=Q}
N -260 -40 -260 -10 {lab=Q}
N -80 -25 40 -25 {lab=Q}
N 40 -100 40 20 {lab=Q}
N 80 -70 80 -10 {lab=QB}
N 300 -40 80 -40 {lab=QB}
N 300 -60 300 -40 {lab=QB}
N 260 -40 260 -10 {lab=QB}
N 80 -55 -40 -55 {lab=QB}
N -40 -100 -40 20 {lab=QB}
C {ipin.sym} -620 -200 0 0 {name=p1 lab=WWL}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=BL}
C {iopin.sym} 300 -280 0 0 {name=p3 lab=BLB}
C {ipin.sym} -620 -240 0 0 {name=p4 lab=RWL}
C {iopin.sym} -480 -280 0 0 {name=p5 lab=BP}
C {iopin.sym} 140 -160 0 0 {name=p6 lab=VDD}
C {iopin.sym} 340 80 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -100 0 1 {name=MPQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 20 0 1 {name=MNQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -100 0 0 {name=MPQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 20 0 0 {name=MNQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
T {minimum pull-ups: the access
devices win a write at sf, -40 C} -90 -190 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -90 0 0 {name=MAQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -90 0 1 {name=MAQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} -230 -90 2 0 {name=l1 lab=VSS}
C {lab_pin.sym} 230 -90 0 0 {name=l2 lab=VSS}
T {access 2x the pull-up width,
about 5x its current at sf} 380 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -130 0 1 {name=MRW l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -40 0 1 {name=MRQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {lab_pin.sym} -560 -130 0 0 {name=l3 lab=VSS}
C {lab_wire.sym} -480 -85 3 0 {name=l4 lab=X}
T {read stack 0.6/0.13: 50 uA at sf,
6:1 over the prech keeper;
X shared, counted as two ends} -580 20 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -260 20 0 0 {name=CWQ model=cparasitic C=0.2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 260 20 0 1 {name=CWQB model=cparasitic C=0.2f spiceprefix=X}
T {Q, QB wires: 2 um of Metal1 each} -300 95 0 0 0.2 0.2 {}
C {lab_wire.sym} -160 -40 0 0 {name=l5 lab=Q}
C {lab_wire.sym} 160 -40 0 1 {name=l6 lab=QB}
