v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lirmac_trim: 5-bit capacitive offset trim on the Di nodes
Unit: an NMOS 0.15/0.3 with its gate on Di and source and drain on a driven node X. X = 0: channel inverted
while Di > Vt, about 0.7 fF. X = VDD: overlap and fringe only, about 0.15 fF. The long, narrow gate puts most
of the unit in its channel, so the trim reaches +-16 mV at tt with little fixed load on Di.
Bit k: 2^k units on DIP (on when Tk = 1) and 2^k on DIN (on when Tk = 0). Every code has 31 units on and 31 off,
so the Di load is the same at every code and offset(c) = raw + (c - 15.5) step.
Junction areas: W x 0.34 um a strip, inner finger strips counted like end strips.} -520 -520 0 0 0.3 0.3 {}
C {iopin.sym} -480 -200 0 1 {name=p1 lab=DIP}
C {iopin.sym} 520 -200 0 0 {name=p2 lab=DIN}
C {ipin.sym} -180 40 0 0 {name=p3 lab=T0}
C {ipin.sym} -180 300 0 0 {name=p4 lab=T1}
C {ipin.sym} -180 560 0 0 {name=p5 lab=T2}
C {ipin.sym} -180 820 0 0 {name=p6 lab=T3}
C {ipin.sym} -180 1080 0 0 {name=p7 lab=T4}
C {ipin.sym} -260 1820 0 0 {name=p8 lab=TEST}
C {iopin.sym} 0 1460 0 0 {name=p9 lab=INP}
C {iopin.sym} 0 1660 0 0 {name=p10 lab=INN}
C {iopin.sym} 160 -110 0 0 {name=p11 lab=VDD}
C {iopin.sym} 160 110 0 0 {name=p12 lab=VSS}

N -480 -200 -480 1300 {lab=DIP}
N 520 -200 520 1300 {lab=DIN}

T {BIT 0} -440 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=MIP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MJP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MJN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
N -80 -60 -80 -90 {lab=VDD}
N 120 -60 120 -90 {lab=VDD}
N -80 -90 -80 -110 {lab=VDD}
N 120 -90 120 -110 {lab=VDD}
N -80 -110 160 -110 {lab=VDD}
N -80 60 -80 90 {lab=VSS}
N 120 60 120 90 {lab=VSS}
N -80 90 -80 110 {lab=VSS}
N 120 90 120 110 {lab=VSS}
N -80 110 160 110 {lab=VSS}
N -120 -60 -120 60 {lab=T0}
N -180 40 -120 40 {lab=T0}
N -80 -30 -80 30 {lab=XP0}
N -250 0 -80 0 {lab=XP0}
N -80 0 80 0 {lab=XP0}
C {lab_wire.sym} 40 0 0 0 {name=l1 lab=XP0}
N 80 -60 80 60 {lab=XP0}
N 120 -30 120 30 {lab=XN0}
N 120 0 290 0 {lab=XN0}
C {lab_wire.sym} 260 0 0 0 {name=l2 lab=XN0}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 0 0 0 {name=MUP0 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
N -480 0 -440 0 {lab=DIP}
N -400 -30 -400 -40 {lab=XP0}
N -400 -40 -250 -40 {lab=XP0}
N -250 -40 -250 40 {lab=XP0}
N -250 40 -400 40 {lab=XP0}
N -400 40 -400 30 {lab=XP0}
N -400 0 -340 0 {lab=VSS}
C {lab_pin.sym} -340 0 2 0 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 1 {name=MUN0 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
N 480 0 520 0 {lab=DIN}
N 440 -30 440 -40 {lab=XN0}
N 440 -40 290 -40 {lab=XN0}
N 290 -40 290 40 {lab=XN0}
N 290 40 440 40 {lab=XN0}
N 440 40 440 30 {lab=XN0}
N 440 0 380 0 {lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=VSS}
T {bit 0: 1 unit a side, X pull-down 0.3 um} 560 -10 0 0 0.2 0.2 {}

T {BIT 1} -440 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 320 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MJP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MJN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
N -80 200 -80 170 {lab=VDD}
N 120 200 120 170 {lab=VDD}
N -80 170 -80 150 {lab=VDD}
N 120 170 120 150 {lab=VDD}
N -80 150 160 150 {lab=VDD}
C {lab_pin.sym} 160 150 2 0 {name=l5 lab=VDD}
N -80 320 -80 350 {lab=VSS}
N 120 320 120 350 {lab=VSS}
N -80 350 -80 370 {lab=VSS}
N 120 350 120 370 {lab=VSS}
N -80 370 160 370 {lab=VSS}
C {lab_pin.sym} 160 370 2 0 {name=l6 lab=VSS}
N -120 200 -120 320 {lab=T1}
N -180 300 -120 300 {lab=T1}
N -80 230 -80 290 {lab=XP1}
N -250 260 -80 260 {lab=XP1}
N -80 260 80 260 {lab=XP1}
C {lab_wire.sym} 40 260 0 0 {name=l7 lab=XP1}
N 80 200 80 320 {lab=XP1}
N 120 230 120 290 {lab=XN1}
N 120 260 290 260 {lab=XN1}
C {lab_wire.sym} 260 260 0 0 {name=l8 lab=XN1}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 260 0 0 {name=MUP1 l=0.3u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.051p ps=1.96u pd=0.98u"}
N -480 260 -440 260 {lab=DIP}
N -400 230 -400 220 {lab=XP1}
N -400 220 -250 220 {lab=XP1}
N -250 220 -250 300 {lab=XP1}
N -250 300 -400 300 {lab=XP1}
N -400 300 -400 290 {lab=XP1}
N -400 260 -340 260 {lab=VSS}
C {lab_pin.sym} -340 260 2 0 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 1 {name=MUN1 l=0.3u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.051p ps=1.96u pd=0.98u"}
N 480 260 520 260 {lab=DIN}
N 440 230 440 220 {lab=XN1}
N 440 220 290 220 {lab=XN1}
N 290 220 290 300 {lab=XN1}
N 290 300 440 300 {lab=XN1}
N 440 300 440 290 {lab=XN1}
N 440 260 380 260 {lab=VSS}
C {lab_pin.sym} 380 260 0 0 {name=l10 lab=VSS}
T {bit 1: 2 units a side, X pull-down 0.5 um} 560 250 0 0 0.2 0.2 {}

T {BIT 2} -440 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 460 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 580 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 460 0 0 {name=MJP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=MJN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N -80 460 -80 430 {lab=VDD}
N 120 460 120 430 {lab=VDD}
N -80 430 -80 410 {lab=VDD}
N 120 430 120 410 {lab=VDD}
N -80 410 160 410 {lab=VDD}
C {lab_pin.sym} 160 410 2 0 {name=l11 lab=VDD}
N -80 580 -80 610 {lab=VSS}
N 120 580 120 610 {lab=VSS}
N -80 610 -80 630 {lab=VSS}
N 120 610 120 630 {lab=VSS}
N -80 630 160 630 {lab=VSS}
C {lab_pin.sym} 160 630 2 0 {name=l12 lab=VSS}
N -120 460 -120 580 {lab=T2}
N -180 560 -120 560 {lab=T2}
N -80 490 -80 550 {lab=XP2}
N -250 520 -80 520 {lab=XP2}
N -80 520 80 520 {lab=XP2}
C {lab_wire.sym} 40 520 0 0 {name=l13 lab=XP2}
N 80 460 80 580 {lab=XP2}
N 120 490 120 550 {lab=XN2}
N 120 520 290 520 {lab=XN2}
C {lab_wire.sym} 260 520 0 0 {name=l14 lab=XN2}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 520 0 0 {name=MUP2 l=0.3u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.153p ad=0.102p ps=2.94u pd=1.96u"}
N -480 520 -440 520 {lab=DIP}
N -400 490 -400 480 {lab=XP2}
N -400 480 -250 480 {lab=XP2}
N -250 480 -250 560 {lab=XP2}
N -250 560 -400 560 {lab=XP2}
N -400 560 -400 550 {lab=XP2}
N -400 520 -340 520 {lab=VSS}
C {lab_pin.sym} -340 520 2 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 1 {name=MUN2 l=0.3u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.153p ad=0.102p ps=2.94u pd=1.96u"}
N 480 520 520 520 {lab=DIN}
N 440 490 440 480 {lab=XN2}
N 440 480 290 480 {lab=XN2}
N 290 480 290 560 {lab=XN2}
N 290 560 440 560 {lab=XN2}
N 440 560 440 550 {lab=XN2}
N 440 520 380 520 {lab=VSS}
C {lab_pin.sym} 380 520 0 0 {name=l16 lab=VSS}
T {bit 2: 4 units a side, X pull-down 1 um} 560 510 0 0 0.2 0.2 {}

T {BIT 3} -440 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 720 0 0 {name=MIP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 840 0 0 {name=MIN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 720 0 0 {name=MJP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 840 0 0 {name=MJN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
N -80 720 -80 690 {lab=VDD}
N 120 720 120 690 {lab=VDD}
N -80 690 -80 670 {lab=VDD}
N 120 690 120 670 {lab=VDD}
N -80 670 160 670 {lab=VDD}
C {lab_pin.sym} 160 670 2 0 {name=l17 lab=VDD}
N -80 840 -80 870 {lab=VSS}
N 120 840 120 870 {lab=VSS}
N -80 870 -80 890 {lab=VSS}
N 120 870 120 890 {lab=VSS}
N -80 890 160 890 {lab=VSS}
C {lab_pin.sym} 160 890 2 0 {name=l18 lab=VSS}
N -120 720 -120 840 {lab=T3}
N -180 820 -120 820 {lab=T3}
N -80 750 -80 810 {lab=XP3}
N -250 780 -80 780 {lab=XP3}
N -80 780 80 780 {lab=XP3}
C {lab_wire.sym} 40 780 0 0 {name=l19 lab=XP3}
N 80 720 80 840 {lab=XP3}
N 120 750 120 810 {lab=XN3}
N 120 780 290 780 {lab=XN3}
C {lab_wire.sym} 260 780 0 0 {name=l20 lab=XN3}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 780 0 0 {name=MUP3 l=0.3u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.255p ad=0.204p ps=4.9u pd=3.92u"}
N -480 780 -440 780 {lab=DIP}
N -400 750 -400 740 {lab=XP3}
N -400 740 -250 740 {lab=XP3}
N -250 740 -250 820 {lab=XP3}
N -250 820 -400 820 {lab=XP3}
N -400 820 -400 810 {lab=XP3}
N -400 780 -340 780 {lab=VSS}
C {lab_pin.sym} -340 780 2 0 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 780 0 1 {name=MUN3 l=0.3u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.255p ad=0.204p ps=4.9u pd=3.92u"}
N 480 780 520 780 {lab=DIN}
N 440 750 440 740 {lab=XN3}
N 440 740 290 740 {lab=XN3}
N 290 740 290 820 {lab=XN3}
N 290 820 440 820 {lab=XN3}
N 440 820 440 810 {lab=XN3}
N 440 780 380 780 {lab=VSS}
C {lab_pin.sym} 380 780 0 0 {name=l22 lab=VSS}
T {bit 3: 8 units a side, X pull-down 2 um} 560 770 0 0 0.2 0.2 {}

T {BIT 4} -440 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 980 0 0 {name=MIP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1100 0 0 {name=MIN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 980 0 0 {name=MJP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=MJN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
N -80 980 -80 950 {lab=VDD}
N 120 980 120 950 {lab=VDD}
N -80 950 -80 930 {lab=VDD}
N 120 950 120 930 {lab=VDD}
N -80 930 160 930 {lab=VDD}
C {lab_pin.sym} 160 930 2 0 {name=l23 lab=VDD}
N -80 1100 -80 1130 {lab=VSS}
N 120 1100 120 1130 {lab=VSS}
N -80 1130 -80 1150 {lab=VSS}
N 120 1130 120 1150 {lab=VSS}
N -80 1150 160 1150 {lab=VSS}
C {lab_pin.sym} 160 1150 2 0 {name=l24 lab=VSS}
N -120 980 -120 1100 {lab=T4}
N -180 1080 -120 1080 {lab=T4}
N -80 1010 -80 1070 {lab=XP4}
N -250 1040 -80 1040 {lab=XP4}
N -80 1040 80 1040 {lab=XP4}
C {lab_wire.sym} 40 1040 0 0 {name=l25 lab=XP4}
N 80 980 80 1100 {lab=XP4}
N 120 1010 120 1070 {lab=XN4}
N 120 1040 290 1040 {lab=XN4}
C {lab_wire.sym} 260 1040 0 0 {name=l26 lab=XN4}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1040 0 0 {name=MUP4 l=0.3u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.459p ad=0.408p ps=8.82u pd=7.84u"}
N -480 1040 -440 1040 {lab=DIP}
N -400 1010 -400 1000 {lab=XP4}
N -400 1000 -250 1000 {lab=XP4}
N -250 1000 -250 1080 {lab=XP4}
N -250 1080 -400 1080 {lab=XP4}
N -400 1080 -400 1070 {lab=XP4}
N -400 1040 -340 1040 {lab=VSS}
C {lab_pin.sym} -340 1040 2 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1040 0 1 {name=MUN4 l=0.3u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.459p ad=0.408p ps=8.82u pd=7.84u"}
N 480 1040 520 1040 {lab=DIN}
N 440 1010 440 1000 {lab=XN4}
N 440 1000 290 1000 {lab=XN4}
N 290 1000 290 1080 {lab=XN4}
N 290 1080 440 1080 {lab=XN4}
N 440 1080 440 1070 {lab=XN4}
N 440 1040 380 1040 {lab=VSS}
C {lab_pin.sym} 380 1040 0 0 {name=l28 lab=VSS}
T {bit 4: 16 units a side, X pull-down 4 um} 560 1030 0 0 0.2 0.2 {}

T {TEST} -440 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1300 0 0 {name=MDUM l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
N -480 1300 -440 1300 {lab=DIP}
N -400 1270 -400 1260 {lab=VDD}
N -400 1260 -250 1260 {lab=VDD}
N -250 1260 -250 1340 {lab=VDD}
N -250 1340 -400 1340 {lab=VDD}
N -400 1340 -400 1330 {lab=VDD}
N -400 1300 -340 1300 {lab=VSS}
C {lab_pin.sym} -340 1300 2 0 {name=l29 lab=VSS}
N -250 1300 -210 1300 {lab=VDD}
C {lab_pin.sym} -210 1300 2 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1300 0 1 {name=MPED l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
N 480 1300 520 1300 {lab=DIN}
N 440 1270 440 1260 {lab=XT}
N 440 1260 290 1260 {lab=XT}
N 290 1260 290 1340 {lab=XT}
N 290 1340 440 1340 {lab=XT}
N 440 1340 440 1330 {lab=XT}
N 440 1300 380 1300 {lab=VSS}
C {lab_pin.sym} 380 1300 0 0 {name=l31 lab=VSS}
N 240 1300 290 1300 {lab=XT}
N 240 1300 240 1560 {lab=XT}
N 240 1560 240 1820 {lab=XT}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 1560 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1560 2 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N -140 1530 -140 1500 {lab=INP}
N 160 1530 160 1500 {lab=INP}
N -140 1500 160 1500 {lab=INP}
N 0 1500 0 1460 {lab=INP}
N -140 1590 -140 1620 {lab=INN}
N 160 1590 160 1620 {lab=INN}
N -140 1620 160 1620 {lab=INN}
N 0 1620 0 1660 {lab=INN}
N -140 1560 -50 1560 {lab=VSS}
C {lab_pin.sym} -50 1560 2 0 {name=l32 lab=VSS}
N 160 1560 60 1560 {lab=VDD}
C {lab_pin.sym} 60 1560 0 0 {name=l33 lab=VDD}
N 240 1560 200 1560 {lab=XT}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 1760 0 0 {name=MTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 1880 0 0 {name=MTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
N -180 1560 -180 1760 {lab=TEST}
N -180 1760 -180 1880 {lab=TEST}
N -260 1820 -180 1820 {lab=TEST}
N -140 1760 -140 1730 {lab=VDD}
N -140 1730 -140 1700 {lab=VDD}
N -140 1700 -60 1700 {lab=VDD}
C {lab_pin.sym} -60 1700 2 0 {name=l34 lab=VDD}
N -140 1880 -140 1910 {lab=VSS}
N -140 1910 -140 1940 {lab=VSS}
N -140 1940 -60 1940 {lab=VSS}
C {lab_pin.sym} -60 1940 2 0 {name=l35 lab=VSS}
N -140 1790 -140 1850 {lab=XT}
N -140 1820 240 1820 {lab=XT}
C {lab_wire.sym} 100 1820 0 0 {name=l36 lab=XT}
T {unit 0.15/0.3: the channel, not the
overlap, makes the switched part, so the
step is 1 mV at tt for less Di load than
0.3/0.13 units twice as wide} -500 -80 0 1 0.2 0.2 {}
T {pull-downs scale with the bit: X must stay at 0
while Di falls and 2^k gates pull on it (0.3 um
everywhere left bit 4 0.3 step short)} 560 40 0 0 0.2 0.2 {}
T {dummy, always off:
equal off-state loads in use} -500 1290 0 1 0.2 0.2 {}
T {half-step pedestal: one unit on DIN,
on only in TEST (XT = 0). A TEST search ends
at -1..0 step, so the residual in use
is -0.5..+0.5 step} 560 1270 0 0 0.2 0.2 {}
T {TEST short of INP to INN: 1 um each,
about 3 kohm, equalises the 700 fF
lines in a few ns} 280 1480 0 0 0.2 0.2 {}
