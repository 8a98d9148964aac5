lirmac review: strobe kickback with selected plates whose weight is 0

.include $ROOT/spice/lirmac_column.spice
.param tc0=20n per=20n tr=100p tev=0.6n tewid=10.3n

vsup vdds 0 {vdd}
rsup vdds VDD 1
vcms vcms 0 {vcm}
rcms vcms VCM 500

xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 BL BLB RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLB RWLB RWLB RWLB
+ RWLB RWLB RWLB RWLB PHS PHSB PHB PHBB TE0 TE1 TE2 TE3 TEH VCM SUM REF VDD 0
+ lirmac_column
xcomp CLKC REF SUM DIP DIN OUTP OUTN VDD 0 lirmac_comp
xtrim DIP DIN T0 T1 T2 T3 T4 TEST REF SUM VDD 0 lirmac_trim
coutp OUTP 0 10f
coutn OUTN 0 10f

* phases: every cycle from tc0 (cycles 0..7; the write slot at 100 ns has
* its phases too, with no RWL or TE: the plates stay at VDD)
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

* rows 0..7 selected in every cycle but the write slot (cycle 4, 100 ns)
vrwla rwla_s 0 PWL(0 0
+ 20.6n 0 20.7n {vdd} 30.9n {vdd} 31.0n 0  40.6n 0 40.7n {vdd} 50.9n {vdd} 51.0n 0
+ 60.6n 0 60.7n {vdd} 70.9n {vdd} 71.0n 0  80.6n 0 80.7n {vdd} 90.9n {vdd} 91.0n 0
+ 120.6n 0 120.7n {vdd} 130.9n {vdd} 131.0n 0  140.6n 0 140.7n {vdd} 150.9n {vdd} 151.0n 0
+ 160.6n 0 160.7n {vdd} 170.9n {vdd} 171.0n 0)
rrwla rwla_s RWLA 25
* rows 8..15 selected in cycles 0..3 only
vrwlb rwlb_s 0 PWL(0 0
+ 20.6n 0 20.7n {vdd} 30.9n {vdd} 31.0n 0  40.6n 0 40.7n {vdd} 50.9n {vdd} 51.0n 0
+ 60.6n 0 60.7n {vdd} 70.9n {vdd} 71.0n 0  80.6n 0 80.7n {vdd} 90.9n {vdd} 91.0n 0)
rrwlb rwlb_s RWLB 25

* T = 8 in cycles 0, 2, 5, 7 (TE3), T = 7 in cycles 1, 3, 6 (TE0..TE2); TEH always;
* none in the write slot
vte3 te3_s 0 PWL(0 0
+ 20.6n 0 20.7n {vdd} 30.9n {vdd} 31.0n 0  60.6n 0 60.7n {vdd} 70.9n {vdd} 71.0n 0
+ 120.6n 0 120.7n {vdd} 130.9n {vdd} 131.0n 0  160.6n 0 160.7n {vdd} 170.9n {vdd} 171.0n 0)
rte3 te3_s TE3 200
vte7 te7_s 0 PWL(0 0
+ 40.6n 0 40.7n {vdd} 50.9n {vdd} 51.0n 0  80.6n 0 80.7n {vdd} 90.9n {vdd} 91.0n 0
+ 140.6n 0 140.7n {vdd} 150.9n {vdd} 151.0n 0)
rte0 te7_s TE0 200
rte1 te7_s TE1 200
rte2 te7_s TE2 200
vteh teh_s 0 PWL(0 0
+ 20.6n 0 20.7n {vdd} 30.9n {vdd} 31.0n 0  40.6n 0 40.7n {vdd} 50.9n {vdd} 51.0n 0
+ 60.6n 0 60.7n {vdd} 70.9n {vdd} 71.0n 0  80.6n 0 80.7n {vdd} 90.9n {vdd} 91.0n 0
+ 120.6n 0 120.7n {vdd} 130.9n {vdd} 131.0n 0  140.6n 0 140.7n {vdd} 150.9n {vdd} 151.0n 0
+ 160.6n 0 160.7n {vdd} 170.9n {vdd} 171.0n 0)
rteh teh_s TEH 200

* writes: rows 0..7 get 1 at 2..5 ns, rows 8..15 get 0 at 8..11 ns; in the
* write slot rows 8..15 get 1 at 103..106 ns
vbl  bl_s  0 PWL(0 {vdd} 6.5n {vdd} {6.5n+tr} 0 101n 0 {101n+tr} {vdd})
rbl  bl_s  BL 200
vblb blb_s 0 PWL(0 0 6.5n 0 {6.5n+tr} {vdd} 101n {vdd} {101n+tr} 0)
rblb blb_s BLB 200
vwa wwla_s 0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)
vwb wwlb_s 0 PWL(0 0 8n 0 8.1n {vdd} 11n {vdd} 11.1n 0 103n 0 103.1n {vdd} 106n {vdd} 106.1n 0)
rwwl0  wwla_s WWL0  200
rwwl1  wwla_s WWL1  200
rwwl2  wwla_s WWL2  200
rwwl3  wwla_s WWL3  200
rwwl4  wwla_s WWL4  200
rwwl5  wwla_s WWL5  200
rwwl6  wwla_s WWL6  200
rwwl7  wwla_s WWL7  200
rwwl8  wwlb_s WWL8  200
rwwl9  wwlb_s WWL9  200
rwwl10 wwlb_s WWL10 200
rwwl11 wwlb_s WWL11 200
rwwl12 wwlb_s WWL12 200
rwwl13 wwlb_s WWL13 200
rwwl14 wwlb_s WWL14 200
rwwl15 wwlb_s WWL15 200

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
save vdd sum ref outp outn
tran 5p 180n 0 50p
let q_d = v(ref) - v(sum)
let q_sp = abs(v(outp) - v(outn))
let q_vh = vecmax(v(vdd)) / 2
let q_bad = 0
let kf = 0
let kh = 0
let d0f = 0
let d0h = 0
foreach c 1 2 6 7
  let ts = 20n + $c * 20n + 10n
  let te = ts + 9.5n
  let q_td = -1
  meas tran q_td when q_sp=$&q_vh rise=1 from=$&ts
  if q_td < ts or q_td > te
    echo "review_kickw0: no decision in cycle $c"
    let q_bad = 1
    let q_td = ts + 1n
  end
  unlet q_d0
  unlet q_dx
  unlet q_dn
  meas tran q_d0 find q_d at=$&ts
  meas tran q_dx max q_d from=$&ts to=$&q_td
  meas tran q_dn min q_d from=$&ts to=$&q_td
  let q_k = max(abs(q_dx - q_d0), abs(q_dn - q_d0))
  echo "kick cycle $c d0_v $&q_d0 exc_v $&q_k decision_s $&q_td"
  if $c < 5
    if q_k > kf
      let kf = q_k
    end
  else
    if q_k > kh
      let kh = q_k
    end
  end
  if $c = 2
    let d0f = q_d0
  end
  if $c = 7
    let d0h = q_d0
  end
end
if q_bad > 0
  echo "review_kickw0: a cycle had no decision; no figure"
else
  let kick_float_mv = 1000 * kf
  let kick_held_mv = 1000 * kh
  let d0_float_mv = 1000 * d0f
  let d0_held_mv = 1000 * d0h
  echo "kick_float_mv = $&kick_float_mv"
  echo "kick_held_mv = $&kick_held_mv"
  echo "d0_float_mv = $&d0_float_mv"
  echo "d0_held_mv = $&d0_held_mv"
end
.endc
.end
