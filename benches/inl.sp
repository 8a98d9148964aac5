lirmac inl: column transfer, SUM - REF before the strobe for N = 0..16 at T = 8

.include $ROOT/spice/lirmac_column.spice

.param tc0=20n per=20n tr=100p
.param tev=0.6n      $ PHE: RWL and TE rise
.param tewid=10.3n   $ ... and fall at +11.0 ns

* supplies
vsup vdds 0 {vdd}
rsup vdds VDD 1
vcms vcms 0 {vcm}
rcms vcms VCM 500

* the column
xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 BL BLB RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 PHS PHSB PHB PHBB TE0 TE1 TE2 TE3 TEH VCM SUM
+ REF VDD 0 lirmac_column

* its next stage: comparator INP = REF, INN = SUM, and the trim
xcomp CLKC REF SUM DIP DIN OUTP OUTN VDD 0 lirmac_comp
xtrim DIP DIN T0 T1 T2 T3 T4 TEST REF SUM VDD 0 lirmac_trim
coutp OUTP 0 10f
coutn OUTN 0 10f

* phases (PULSE: v1 v2 delay rise fall width period)
vphs  phs_s  0 PULSE({vdd} 0 {tc0} {tr} {tr} 11.5n {per})
rphs  phs_s  PHS 200
vphsb phsb_s 0 PULSE(0 {vdd} {tc0} {tr} {tr} 11.5n {per})
rphsb phsb_s PHSB 200
vphb  phb_s  0 PULSE({vdd} 0 {tc0+0.3n} {tr} {tr} 10.9n {per})
rphb  phb_s  PHB 200
vphbb phbb_s 0 PULSE(0 {vdd} {tc0+0.3n} {tr} {tr} 10.9n {per})
rphbb phbb_s PHBB 200
vclk  clkc_s 0 PULSE(0 {vdd} {tc0+10n} {tr} {tr} 1.9n {per})
rclk  clkc_s CLKC 200

* threshold T = 8: TE3 and the half unit each cycle, TE0..TE2 held low
vte3 te3_s 0 PULSE(0 {vdd} {tc0+tev} {tr} {tr} {tewid} {per})
rte3 te3_s TE3 200
vteh teh_s 0 PULSE(0 {vdd} {tc0+tev} {tr} {tr} {tewid} {per})
rteh teh_s TEH 200
vte0 te0_s 0 0
rte0 te0_s TE0 200
vte1 te1_s 0 0
rte1 te1_s TE1 200
vte2 te2_s 0 0
rte2 te2_s TE2 200

* RWL[i]: first on in cycle i + 1, then every cycle
vrwl0  rwl0_s  0 PULSE(0 {vdd} {tc0+tev+1*per}  {tr} {tr} {tewid} {per})
vrwl1  rwl1_s  0 PULSE(0 {vdd} {tc0+tev+2*per}  {tr} {tr} {tewid} {per})
vrwl2  rwl2_s  0 PULSE(0 {vdd} {tc0+tev+3*per}  {tr} {tr} {tewid} {per})
vrwl3  rwl3_s  0 PULSE(0 {vdd} {tc0+tev+4*per}  {tr} {tr} {tewid} {per})
vrwl4  rwl4_s  0 PULSE(0 {vdd} {tc0+tev+5*per}  {tr} {tr} {tewid} {per})
vrwl5  rwl5_s  0 PULSE(0 {vdd} {tc0+tev+6*per}  {tr} {tr} {tewid} {per})
vrwl6  rwl6_s  0 PULSE(0 {vdd} {tc0+tev+7*per}  {tr} {tr} {tewid} {per})
vrwl7  rwl7_s  0 PULSE(0 {vdd} {tc0+tev+8*per}  {tr} {tr} {tewid} {per})
vrwl8  rwl8_s  0 PULSE(0 {vdd} {tc0+tev+9*per}  {tr} {tr} {tewid} {per})
vrwl9  rwl9_s  0 PULSE(0 {vdd} {tc0+tev+10*per} {tr} {tr} {tewid} {per})
vrwl10 rwl10_s 0 PULSE(0 {vdd} {tc0+tev+11*per} {tr} {tr} {tewid} {per})
vrwl11 rwl11_s 0 PULSE(0 {vdd} {tc0+tev+12*per} {tr} {tr} {tewid} {per})
vrwl12 rwl12_s 0 PULSE(0 {vdd} {tc0+tev+13*per} {tr} {tr} {tewid} {per})
vrwl13 rwl13_s 0 PULSE(0 {vdd} {tc0+tev+14*per} {tr} {tr} {tewid} {per})
vrwl14 rwl14_s 0 PULSE(0 {vdd} {tc0+tev+15*per} {tr} {tr} {tewid} {per})
vrwl15 rwl15_s 0 PULSE(0 {vdd} {tc0+tev+16*per} {tr} {tr} {tewid} {per})
rrwl0  rwl0_s  RWL0  200
rrwl1  rwl1_s  RWL1  200
rrwl2  rwl2_s  RWL2  200
rrwl3  rwl3_s  RWL3  200
rrwl4  rwl4_s  RWL4  200
rrwl5  rwl5_s  RWL5  200
rrwl6  rwl6_s  RWL6  200
rrwl7  rwl7_s  RWL7  200
rrwl8  rwl8_s  RWL8  200
rrwl9  rwl9_s  RWL9  200
rrwl10 rwl10_s RWL10 200
rrwl11 rwl11_s RWL11 200
rrwl12 rwl12_s RWL12 200
rrwl13 rwl13_s RWL13 200
rrwl14 rwl14_s RWL14 200
rrwl15 rwl15_s RWL15 200

* writes: every row written 1 at 2..5 ns; row j written 0 in the write window
* of cycle 17 + j (before cycle 18 + j), BL low from cycle 17's window on
.param tw0={tc0+17*per+13n}
vbl  bl_s  0 PWL(0 {vdd} {tw0-1n} {vdd} {tw0-1n+tr} 0)
rbl  bl_s  BL 200
vblb blb_s 0 PWL(0 0 {tw0-1n} 0 {tw0-1n+tr} {vdd})
rblb blb_s BLB 200
vwwl0  wwl0_s  0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+0*per} 0 {tw0+0*per+tr} {vdd} {tw0+0*per+3n} {vdd} {tw0+0*per+3n+tr} 0)
vwwl1  wwl1_s  0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+1*per} 0 {tw0+1*per+tr} {vdd} {tw0+1*per+3n} {vdd} {tw0+1*per+3n+tr} 0)
vwwl2  wwl2_s  0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+2*per} 0 {tw0+2*per+tr} {vdd} {tw0+2*per+3n} {vdd} {tw0+2*per+3n+tr} 0)
vwwl3  wwl3_s  0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+3*per} 0 {tw0+3*per+tr} {vdd} {tw0+3*per+3n} {vdd} {tw0+3*per+3n+tr} 0)
vwwl4  wwl4_s  0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+4*per} 0 {tw0+4*per+tr} {vdd} {tw0+4*per+3n} {vdd} {tw0+4*per+3n+tr} 0)
vwwl5  wwl5_s  0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+5*per} 0 {tw0+5*per+tr} {vdd} {tw0+5*per+3n} {vdd} {tw0+5*per+3n+tr} 0)
vwwl6  wwl6_s  0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+6*per} 0 {tw0+6*per+tr} {vdd} {tw0+6*per+3n} {vdd} {tw0+6*per+3n+tr} 0)
vwwl7  wwl7_s  0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+7*per} 0 {tw0+7*per+tr} {vdd} {tw0+7*per+3n} {vdd} {tw0+7*per+3n+tr} 0)
vwwl8  wwl8_s  0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+8*per} 0 {tw0+8*per+tr} {vdd} {tw0+8*per+3n} {vdd} {tw0+8*per+3n+tr} 0)
vwwl9  wwl9_s  0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+9*per} 0 {tw0+9*per+tr} {vdd} {tw0+9*per+3n} {vdd} {tw0+9*per+3n+tr} 0)
vwwl10 wwl10_s 0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+10*per} 0 {tw0+10*per+tr} {vdd} {tw0+10*per+3n} {vdd} {tw0+10*per+3n+tr} 0)
vwwl11 wwl11_s 0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+11*per} 0 {tw0+11*per+tr} {vdd} {tw0+11*per+3n} {vdd} {tw0+11*per+3n+tr} 0)
vwwl12 wwl12_s 0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+12*per} 0 {tw0+12*per+tr} {vdd} {tw0+12*per+3n} {vdd} {tw0+12*per+3n+tr} 0)
vwwl13 wwl13_s 0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+13*per} 0 {tw0+13*per+tr} {vdd} {tw0+13*per+3n} {vdd} {tw0+13*per+3n+tr} 0)
vwwl14 wwl14_s 0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+14*per} 0 {tw0+14*per+tr} {vdd} {tw0+14*per+3n} {vdd} {tw0+14*per+3n+tr} 0)
vwwl15 wwl15_s 0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {tw0+15*per} 0 {tw0+15*per+tr} {vdd} {tw0+15*per+3n} {vdd} {tw0+15*per+3n+tr} 0)
rwwl0  wwl0_s  WWL0  200
rwwl1  wwl1_s  WWL1  200
rwwl2  wwl2_s  WWL2  200
rwwl3  wwl3_s  WWL3  200
rwwl4  wwl4_s  WWL4  200
rwwl5  wwl5_s  WWL5  200
rwwl6  wwl6_s  WWL6  200
rwwl7  wwl7_s  WWL7  200
rwwl8  wwl8_s  WWL8  200
rwwl9  wwl9_s  WWL9  200
rwwl10 wwl10_s WWL10 200
rwwl11 wwl11_s WWL11 200
rwwl12 wwl12_s WWL12 200
rwwl13 wwl13_s WWL13 200
rwwl14 wwl14_s WWL14 200
rwwl15 wwl15_s WWL15 200

* trim at mid code 16, TEST off
vt0 t0_s 0 0
rt0 t0_s T0 200
vt1 t1_s 0 0
rt1 t1_s T1 200
vt2 t2_s 0 0
rt2 t2_s T2 200
vt3 t3_s 0 0
rt3 t3_s T3 200
vt4 t4_s 0 {vdd}
rt4 t4_s T4 200
vtest test_s 0 0
rtest test_s TEST 200

.control
set num_threads=1
save sum ref
tran 20p 700n 0 50p
shell rm -f inl_data.txt
let d = v(sum) - v(ref)
let c = 0
while c < 34
  let tm = 20n + c * 20n + 9.9n
  unlet dv
  meas tran dv find d at=$&tm
  if c < 17
    let n = c
    echo "in $&n $&dv" >> inl_data.txt
  else
    let n = 33 - c
    echo "w $&n $&dv" >> inl_data.txt
  end
  let c = c + 1
end
.endc
.end
