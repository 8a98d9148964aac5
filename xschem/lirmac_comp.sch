v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lirmac_comp: double-tail comparator after H. Jeon and Y.-B. Kim, "A Low-offset High-speed Double-tail Dual-rail
Dynamic Latched Comparator", section 3 and figure 3: NMOS input stage, inverter pair Di -> Di', NMOS-regenerating latch.
CLKC = 0: reset, Di at VDD, Di' at 0, OUTP = OUTN = VDD. CLKC = 1: the pair integrates on Di; DIP falls first
when V(INP) > V(INN), DIPB rises first and M12 pulls OUTN down.
Added to the paper's circuit against kickback: neutralisers MXP, MXN and MIMs CCP1, CCN1 on CLKC and CCP2, CCN2 on the slow clock copy CKS.
Junction areas: W x 0.34 um a strip, inner finger strips counted like end strips (an over-estimate).} -1220 -860 0 0 0.3 0.3 {}
C {ipin.sym} -1220 550 0 0 {name=p1 lab=CLKC}
C {ipin.sym} -1220 280 0 0 {name=p2 lab=INP}
C {ipin.sym} 1000 280 0 1 {name=p3 lab=INN}
C {iopin.sym} -760 210 0 1 {name=p4 lab=DIP}
C {iopin.sym} 760 210 0 0 {name=p5 lab=DIN}
C {opin.sym} -80 -600 0 1 {name=p6 lab=OUTP}
C {opin.sym} 80 -600 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -560 -520 0 1 {name=p8 lab=VDD}
C {iopin.sym} 120 560 0 0 {name=p9 lab=VSS}

T {LATCH} -40 -560 0 0 0.3 0.3 {}
N -560 -520 -120 -520 {lab=VDD}
N 120 -520 560 -520 {lab=VDD}
C {lab_pin.sym} 560 -520 2 0 {name=l1 lab=VDD}
N -480 -370 -480 -520 {lab=VDD}
N -480 -340 -480 -370 {lab=VDD}
N -320 -490 -320 -520 {lab=VDD}
N -320 -460 -320 -490 {lab=VDD}
N -120 -490 -120 -520 {lab=VDD}
N -120 -460 -120 -490 {lab=VDD}
N 480 -370 480 -520 {lab=VDD}
N 480 -340 480 -370 {lab=VDD}
N 320 -490 320 -520 {lab=VDD}
N 320 -460 320 -490 {lab=VDD}
N 120 -490 120 -520 {lab=VDD}
N 120 -460 120 -490 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -460 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -460 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -340 0 1 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -220 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -340 0 1 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -460 0 1 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -460 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -340 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -220 0 1 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -340 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
N -320 -430 -320 -400 {lab=OUTN}
N -320 -400 -120 -400 {lab=OUTN}
N -120 -430 -120 -370 {lab=OUTN}
N -120 -385 80 -385 {lab=OUTN}
N 80 -600 80 -460 {lab=OUTN}
N 80 -460 80 -340 {lab=OUTN}
N 320 -430 320 -400 {lab=OUTP}
N 320 -400 120 -400 {lab=OUTP}
N 120 -430 120 -370 {lab=OUTP}
N 120 -415 -80 -415 {lab=OUTP}
N -80 -600 -80 -460 {lab=OUTP}
N -80 -460 -80 -340 {lab=OUTP}
N -120 -310 -120 -250 {lab=SWN}
N -480 -310 -480 -280 {lab=SWN}
N -480 -280 -120 -280 {lab=SWN}
C {lab_wire.sym} -440 -280 0 0 {name=l2 lab=SWN}
N 120 -310 120 -250 {lab=SWP}
N 480 -310 480 -280 {lab=SWP}
N 480 -280 120 -280 {lab=SWP}
C {lab_wire.sym} 440 -280 0 1 {name=l3 lab=SWP}
N -120 -220 -120 -190 {lab=VSS}
N -120 -190 -120 -160 {lab=VSS}
N 120 -220 120 -190 {lab=VSS}
N 120 -190 120 -160 {lab=VSS}
N -120 -160 120 -160 {lab=VSS}
C {lab_wire.sym} 0 -160 0 0 {name=l4 lab=VSS}
N -120 -340 -230 -340 {lab=VSS}
C {lab_pin.sym} -230 -340 0 0 {name=l5 lab=VSS}
N 120 -340 230 -340 {lab=VSS}
C {lab_pin.sym} 230 -340 2 0 {name=l6 lab=VSS}
N -400 -460 -360 -460 {lab=DIPB}
N -400 -460 -400 20 {lab=DIPB}
N -400 -340 -440 -340 {lab=DIPB}
N -400 -220 -160 -220 {lab=DIPB}
N -560 20 -400 20 {lab=DIPB}
C {lab_wire.sym} -400 -100 3 0 {name=l7 lab=DIPB}
N 400 -460 360 -460 {lab=DINB}
N 400 -460 400 20 {lab=DINB}
N 400 -340 440 -340 {lab=DINB}
N 400 -220 160 -220 {lab=DINB}
N 560 20 400 20 {lab=DINB}
C {lab_wire.sym} 400 -100 3 0 {name=l8 lab=DINB}

T {DI' INVERTERS} -720 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -40 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 80 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -40 0 1 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 80 0 1 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
N -560 -10 -560 50 {lab=DIPB}
N -560 -40 -560 -70 {lab=VDD}
N -560 -70 -560 -100 {lab=VDD}
N -560 -100 -640 -100 {lab=VDD}
C {lab_pin.sym} -640 -100 0 0 {name=l9 lab=VDD}
N -560 80 -560 110 {lab=VSS}
N -560 110 -560 140 {lab=VSS}
N -560 140 -640 140 {lab=VSS}
C {lab_pin.sym} -640 140 0 0 {name=l10 lab=VSS}
N -600 -40 -600 80 {lab=DIP}
N -600 80 -600 210 {lab=DIP}
N 560 -10 560 50 {lab=DINB}
N 560 -40 560 -70 {lab=VDD}
N 560 -70 560 -100 {lab=VDD}
N 560 -100 640 -100 {lab=VDD}
C {lab_pin.sym} 640 -100 2 0 {name=l11 lab=VDD}
N 560 80 560 110 {lab=VSS}
N 560 110 560 140 {lab=VSS}
N 560 140 640 140 {lab=VSS}
C {lab_pin.sym} 640 140 2 0 {name=l12 lab=VSS}
N 600 -40 600 80 {lab=DIN}
N 600 80 600 210 {lab=DIN}

T {DI PRECHARGE AND INPUT PAIR} -40 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 140 0 1 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 140 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
N -240 140 -240 110 {lab=VDD}
N -240 110 -240 80 {lab=VDD}
N 240 140 240 110 {lab=VDD}
N 240 110 240 80 {lab=VDD}
N -240 80 240 80 {lab=VDD}
C {lab_wire.sym} 120 80 0 0 {name=l13 lab=VDD}
N -200 140 200 140 {lab=CLKC}
C {lab_wire.sym} -120 140 0 0 {name=l14 lab=CLKC}
N -40 140 -40 480 {lab=CLKC}
N -240 170 -240 250 {lab=DIP}
N -760 210 -240 210 {lab=DIP}
N 240 170 240 250 {lab=DIN}
N 760 210 240 210 {lab=DIN}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 280 0 0 {name=M1 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.06p ad=2.04p ps=20.04u pd=13.36u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 280 0 1 {name=M2 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.06p ad=2.04p ps=20.04u pd=13.36u"}
N -240 280 -120 280 {lab=VSS}
C {lab_pin.sym} -120 280 2 0 {name=l15 lab=VSS}
N 240 280 120 280 {lab=VSS}
C {lab_pin.sym} 120 280 0 0 {name=l16 lab=VSS}
N -1220 280 -280 280 {lab=INP}
N 280 280 1000 280 {lab=INN}
N -240 310 -240 340 {lab=TAIL}
N 240 310 240 340 {lab=TAIL}
N -240 340 240 340 {lab=TAIL}
C {lab_wire.sym} 120 340 0 0 {name=l17 lab=TAIL}
N 0 340 0 450 {lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 480 0 0 {name=M0 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
N 0 480 0 510 {lab=VSS}
N 0 510 0 560 {lab=VSS}
N 0 560 120 560 {lab=VSS}

T {KICKBACK COMPENSATION} -560 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 380 0 0 {name=MXP l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.7p ps=16.08u pd=13.4u"}
N -480 280 -480 380 {lab=INP}
N -440 350 -440 330 {lab=DIN}
N -440 330 -290 330 {lab=DIN}
N -290 330 -290 430 {lab=DIN}
N -290 430 -440 430 {lab=DIN}
N -440 430 -440 410 {lab=DIN}
N -290 380 -250 380 {lab=DIN}
C {lab_pin.sym} -250 380 2 0 {name=l18 lab=DIN}
N -440 380 -360 380 {lab=VSS}
C {lab_pin.sym} -360 380 2 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 380 0 1 {name=MXN l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.7p ps=16.08u pd=13.4u"}
N 480 280 480 380 {lab=INN}
N 440 350 440 330 {lab=DIP}
N 440 330 290 330 {lab=DIP}
N 290 330 290 430 {lab=DIP}
N 290 430 440 430 {lab=DIP}
N 440 430 440 410 {lab=DIP}
N 290 380 250 380 {lab=DIP}
C {lab_pin.sym} 250 380 0 0 {name=l20 lab=DIP}
N 440 380 360 380 {lab=VSS}
C {lab_pin.sym} 360 380 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -600 340 0 0 {name=CCP2 model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -780 340 0 0 {name=CCP1 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
N -600 280 -600 310 {lab=INP}
N -600 370 -600 690 {lab=CKS}
N -780 280 -780 310 {lab=INP}
N -780 370 -780 410 {lab=CLKC}
C {lab_pin.sym} -780 410 3 0 {name=l24 lab=CLKC}
C {sg13g2_pr/cap_cmim.sym} 600 340 0 1 {name=CCN2 model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 780 340 0 1 {name=CCN1 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
N 600 280 600 310 {lab=INN}
N 600 370 600 420 {lab=CKS}
N 600 420 640 420 {lab=CKS}
C {lab_pin.sym} 640 420 2 0 {name=l22 lab=CKS}
N 780 280 780 310 {lab=INN}
N 780 370 780 420 {lab=CLKC}
N 780 420 820 420 {lab=CLKC}
C {lab_pin.sym} 820 420 2 0 {name=l23 lab=CLKC}

T {CLOCK COPIES} -1140 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 630 0 0 {name=MK3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 750 0 0 {name=MK3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 630 0 0 {name=MK4P l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.136p ad=0.136p ps=1.48u pd=1.48u"}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 750 0 0 {name=MK4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
N -1140 550 -1140 630 {lab=CLKC}
N -1140 630 -1140 750 {lab=CLKC}
N -1220 550 -1140 550 {lab=CLKC}
N -1100 630 -1100 600 {lab=VDD}
N -960 630 -960 600 {lab=VDD}
N -1100 600 -1100 580 {lab=VDD}
N -960 600 -960 580 {lab=VDD}
N -1100 580 -900 580 {lab=VDD}
C {lab_pin.sym} -900 580 2 0 {name=l28 lab=VDD}
N -1100 750 -1100 780 {lab=VSS}
N -960 750 -960 780 {lab=VSS}
N -1100 780 -1100 800 {lab=VSS}
N -960 780 -960 800 {lab=VSS}
N -1100 800 -900 800 {lab=VSS}
C {lab_pin.sym} -900 800 2 0 {name=l29 lab=VSS}
N -1100 660 -1100 720 {lab=CKSB}
N -1100 690 -1000 690 {lab=CKSB}
N -1000 630 -1000 750 {lab=CKSB}
C {lab_wire.sym} -1050 690 0 0 {name=l30 lab=CKSB}
N -960 660 -960 720 {lab=CKS}
N -960 690 -600 690 {lab=CKS}
C {lab_wire.sym} -800 690 0 0 {name=l31 lab=CKS}

T {tail in triode: a slow Di fall (0.45 ns at tt)
leaves 1 mV a Di' skew the latch resolves at ss;
0.55 um sets the kickback at ff (0.6 um: 1.49 mV)} 100 462 0 0 0.2 0.2 {}
T {6 um2: sigma(dVt) 2.2 mV; W/L 24
holds it near weak inversion} -460 218 0 0 0.2 0.2 {}
T {matched to M1, common centroid} 300 230 0 0 0.2 0.2 {}
T {1 um resets 30 fF well
inside the 6 ns precharge} -320 118 0 1 0.2 0.2 {}
T {P 4 um against N 0.3 um:
trips near VDD - |Vtp| while
the Di split is largest} -625 -60 0 1 0.2 0.2 {}
T {0.5 um: it fights the latch} -305 -426 0 0 0.18 0.18 {}
T {1 um: holds the high output at full rail} -130 -552 0 1 0.2 0.2 {}
T {regenerating pair, ss 125 C} -130 -303 0 1 0.18 0.18 {}
T {4 um latch tail: the first Di'
to rise pulls its output down} -385 -266 0 0 0.18 0.18 {}
T {Sw to VDD in reset,
so both start equal} -570 -366 0 1 0.2 0.2 {}
T {neutraliser 10 x 1/0.13: cancels
the Miller kick of the Di split} -430 443 0 0 0.2 0.2 {}
T {fast part on CLKC: 2.5 fF x VDD,
which ends as the tail falls} -770 222 0 0 0.2 0.2 {}
T {ramp part: 13 fF
x VDD over the
Di fall} -590 440 0 0 0.2 0.2 {}
T {SUM's unselected plates float at the strobe and REF's do not,
so a common kick turns about half differential. CCP, CCN take it
to about 0.5 mV at ff.} -560 545 0 0 0.2 0.2 {}
T {weak 0.4 um pull-up: CKS starts
while the tail still falls} -860 608 0 0 0.2 0.2 {}
