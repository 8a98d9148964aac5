lirmac review R2: unselected plates held at VDD, W = 0x00FF, IN = 0xFFFF, T = 8

.include $ROOT/spice/lirmac_column.spice
.param tc0=20n per=20n tr=100p tev=0.6n tewid=10.3n

vsup vdds 0 {vdd}
rsup vdds VDD 1
vcms vcms 0 {vcm}
rcms vcms VCM 500

xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 BL BLB RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL RWL
+ RWL PHS PHSB PHB PHBB TE0 TE1 TE2 TE3 TEH VCM SUM REF VDD 0 lirmac_column
xcomp CLKC REF SUM DIP DIN OUTP OUTN VDD 0 lirmac_comp
xtrim DIP DIN T0 T1 T2 T3 T4 TEST REF SUM VDD 0 lirmac_trim
coutp OUTP 0 10f
coutn OUTN 0 10f

* IN = 0xFFFF: every row's RWL is the same net here, driven by one source
* through 12.5 ohm, the sixteen rows' 200 ohm in parallel
vrwl rwl_s 0 PULSE(0 {vdd} {tc0+tev} {tr} {tr} {tewid} {per})
rrwl rwl_s RWL 12.5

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

* writes: rows 0..7 get 1 at 2..5 ns, rows 8..15 get 0 at 8..11 ns
vbl  bl_s  0 PWL(0 {vdd} 6.5n {vdd} {6.5n+tr} 0)
rbl  bl_s  BL 200
vblb blb_s 0 PWL(0 0 6.5n 0 {6.5n+tr} {vdd})
rblb blb_s BLB 200
vwa wwla_s 0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)
vwb wwlb_s 0 PWL(0 0 8n 0 8.1n {vdd} 11n {vdd} 11.1n 0)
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
save vdd sum ref xcol.bp8 xcol.bp9 xcol.bp10 xcol.bp11 xcol.bp12 xcol.bp13 xcol.bp14 xcol.bp15
tran 20p 80n 0 50p
let worst = -1
let worst_settle = -1
let c = 0
while c < 3
  let ts = 20n + c * 20n + 9.9n
  let t1 = 20n + c * 20n + 4.6n
  foreach r 8 9 10 11 12 13 14 15
    let dr = v(vdd) - v(xcol.bp$r)
    unlet ds
    unlet dm
    meas tran ds find dr at=$&ts
    meas tran dm max dr from=$&t1 to=$&ts
    if ds > worst
      let worst = ds
    end
    if dm > worst_settle
      let worst_settle = dm
    end
  end
  let c = c + 1
end
let d = v(sum) - v(ref)
unlet sr
meas tran sr find d at=69.9n
let r2_droop_mv = worst * 1e3
let r2_droop_settle_mv = worst_settle * 1e3
let r2_sum_ref_mv = sr * 1e3
echo "r2_droop_mv = $&r2_droop_mv"
echo "r2_droop_settle_mv = $&r2_droop_settle_mv"
echo "r2_sum_ref_mv = $&r2_sum_ref_mv"
.endc
.end
