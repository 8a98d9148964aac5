lirmac review R4: a 10 mV VDD step during evaluate, SUM - REF before the strobe

.include $ROOT/spice/lirmac_column.spice
.param tc0=20n per=20n tr=100p tev=0.6n tewid=10.3n

vsup vdds 0 {vdd}
vstp vdds2 vdds PWL(0 0 45n 0 45.1n 10m 55n 10m 55.1n 0 85n 0 85.1n 10m 95n 10m 95.1n 0
+ 125n 0 125.1n 10m 135n 10m 135.1n 0)
rsup vdds2 VDD 1
vcms vcms 0 {vcm}
rcms vcms VCM 500

xcol WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL BL BLB
+ RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLA RWLB RWLB RWLB RWLB RWLB RWLB RWLB RWLB
+ PHS PHSB PHB PHBB TEL TEL TEL TE3 TEH VCM SUM REF VDD 0 lirmac_column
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

* evaluate pulses: cycle c rises at 20 + 20 c + 0.6 ns, falls at + 11.0 ns
vteh teh_s 0 PULSE(0 {vdd} {tc0+tev} {tr} {tr} {tewid} {per})
rteh teh_s TEH 200
* TE3 in cycles 0, 1, 4, 5; TE0..TE2 (one net, three pins) in 4, 5
vte3 te3_s 0 PWL(0 0 20.6n 0 20.7n {vdd} 31n {vdd} 31.1n 0 40.6n 0 40.7n {vdd} 51n {vdd} 51.1n 0
+ 100.6n 0 100.7n {vdd} 111n {vdd} 111.1n 0 120.6n 0 120.7n {vdd} 131n {vdd} 131.1n 0)
rte3 te3_s TE3 200
vtel tel_s 0 PWL(0 0 100.6n 0 100.7n {vdd} 111n {vdd} 111.1n 0 120.6n 0 120.7n {vdd} 131n {vdd} 131.1n 0)
rtel tel_s TEL {200/3}
* rows 0..7 in cycles 0, 1, 4, 5; rows 8..15 in 4, 5
vrwla rwla_s 0 PWL(0 0 20.6n 0 20.7n {vdd} 31n {vdd} 31.1n 0 40.6n 0 40.7n {vdd} 51n {vdd} 51.1n 0
+ 100.6n 0 100.7n {vdd} 111n {vdd} 111.1n 0 120.6n 0 120.7n {vdd} 131n {vdd} 131.1n 0)
rrwla rwla_s RWLA 25
vrwlb rwlb_s 0 PWL(0 0 100.6n 0 100.7n {vdd} 111n {vdd} 111.1n 0 120.6n 0 120.7n {vdd} 131n {vdd} 131.1n 0)
rrwlb rwlb_s RWLB 25

* all weights 1, written at 2..5 ns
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
save sum ref vdd
tran 20p 140n 0 50p
let d = v(sum) - v(ref)
meas tran v0 find d at=29.9n
meas tran v1 find d at=49.9n
meas tran v2 find d at=69.9n
meas tran v3 find d at=89.9n
meas tran v4 find d at=109.9n
meas tran v5 find d at=129.9n
meas tran vstep find v(vdd) at=49.9n
meas tran vbase find v(vdd) at=29.9n
let sh = vector(3)
let sh[0] = v1 - v0
let sh[1] = v3 - v2
let sh[2] = v5 - v4
let r4_shift_mv = vecmax(abs(sh)) * 1e3
let r4_shift_thr_mv = (v1 - v0) * 1e3
let r4_vdd_step_mv = (vstep - vbase) * 1e3
echo "r4_shift_mv = $&r4_shift_mv"
echo "r4_shift_thr_mv = $&r4_shift_thr_mv"
echo "r4_vdd_step_mv = $&r4_vdd_step_mv"
.endc
.end
