lirmac review R7: SUM - REF at threshold under capacitor (and device) mismatch

.include $ROOT/spice/lirmac_column.spice
.param tc0=20n per=20n tr=100p tev=0.6n tewid=10.3n

vsup vdds 0 {vdd}
rsup vdds VDD 1
vcms vcms 0 {vcm}
rcms vcms VCM 500

xcol WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL BL BLB
+ RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLZ
+ PHS PHSB PHB PHBB TE TE TE TE TEH VCM SUM REF VDD 0 lirmac_column
xcomp CLKC REF SUM DIP DIN OUTP OUTN VDD 0 lirmac_comp
xtrim DIP DIN T0 T1 T2 T3 T4 TEST REF SUM VDD 0 lirmac_trim
coutp OUTP 0 10f
coutn OUTN 0 10f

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
vte  te_s  0 PULSE(0 {vdd} {tc0+tev} {tr} {tr} {tewid} {per})
rte  te_s  TE 50
vteh teh_s 0 PULSE(0 {vdd} {tc0+tev} {tr} {tr} {tewid} {per})
rteh teh_s TEH 200
vrwla rwla_s 0 PULSE(0 {vdd} {tc0+tev} {tr} {tr} {tewid} {per})
rrwla rwla_s RWLA {200/15}
vrwlz rwlz_s 0 PWL(0 0 20.6n 0 20.7n {vdd} 31n {vdd} 31.1n 0)
rrwlz rwlz_s RWLZ 200

vbl  bl_s  0 {vdd}
rbl  bl_s  BL 200
vblb blb_s 0 0
rblb blb_s BLB 200
vwwl wwl_s 0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)
rwwl wwl_s WWL 12.5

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
tran 20p 60n 0 50p
let d = v(sum) - v(ref)
meas tran v16 find d at=29.9n
meas tran v15 find d at=49.9n
let r7_mid_mv = (v15 + v16) / 2 * 1e3
let r7_step_mv = (v15 - v16) * 1e3
echo "r7_mid_mv = $&r7_mid_mv"
echo "r7_step_mv = $&r7_step_mv"
.endc
.end
