lirmac review R3: plate release, SUM - REF at the ends of the range, precharge PMOS x1 and x3

.param tc0=20n per=20n tr=100p tev=0.6n tewid=10.3n

vsup vdds 0 {vdd}
rsup vdds VDD 1
vcms vcms 0 {vcm}
rcms vcms VCM 500

* the column, drawn out (row 0 on RWLA, rows 1..14 on RWLM, row 15 on RWLZ)
xcell0  WWL BL BLB RWLA BP0  VDD 0 lirmac_bitcell
xcell1  WWL BL BLB RWLM BP1  VDD 0 lirmac_bitcell
xcell2  WWL BL BLB RWLM BP2  VDD 0 lirmac_bitcell
xcell3  WWL BL BLB RWLM BP3  VDD 0 lirmac_bitcell
xcell4  WWL BL BLB RWLM BP4  VDD 0 lirmac_bitcell
xcell5  WWL BL BLB RWLM BP5  VDD 0 lirmac_bitcell
xcell6  WWL BL BLB RWLM BP6  VDD 0 lirmac_bitcell
xcell7  WWL BL BLB RWLM BP7  VDD 0 lirmac_bitcell
xcell8  WWL BL BLB RWLM BP8  VDD 0 lirmac_bitcell
xcell9  WWL BL BLB RWLM BP9  VDD 0 lirmac_bitcell
xcell10 WWL BL BLB RWLM BP10 VDD 0 lirmac_bitcell
xcell11 WWL BL BLB RWLM BP11 VDD 0 lirmac_bitcell
xcell12 WWL BL BLB RWLM BP12 VDD 0 lirmac_bitcell
xcell13 WWL BL BLB RWLM BP13 VDD 0 lirmac_bitcell
xcell14 WWL BL BLB RWLM BP14 VDD 0 lirmac_bitcell
xcell15 WWL BL BLB RWLZ BP15 VDD 0 lirmac_bitcell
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
xprech PHS PHSB PHB PHBB VCM SUM REF BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9
+ BP10 BP11 BP12 BP13 BP14 BP15 RWLA RWLM RWLM RWLM RWLM RWLM RWLM RWLM RWLM RWLM
+ RWLM RWLM RWLM RWLM RWLM RWLZ VDD 0 lirmac_prech
xthresh TE TE TE TE TEH SUM VDD 0 lirmac_thresh
* the column's wire loads (shared nets carry the sum of their rows')
xcwsum SUM  0 cparasitic c=15f
xcwbl  BL   0 cparasitic c=8.4f
xcwblb BLB  0 cparasitic c=8.4f
xcwwwl WWL  0 cparasitic c=36.8f
xcwra  RWLA 0 cparasitic c=2.3f
xcwrm  RWLM 0 cparasitic c=32.2f
xcwrz  RWLZ 0 cparasitic c=2.3f
xcwbp0  BP0  0 cparasitic c=1.2f
xcwbp1  BP1  0 cparasitic c=1.2f
xcwbp2  BP2  0 cparasitic c=1.2f
xcwbp3  BP3  0 cparasitic c=1.2f
xcwbp4  BP4  0 cparasitic c=1.2f
xcwbp5  BP5  0 cparasitic c=1.2f
xcwbp6  BP6  0 cparasitic c=1.2f
xcwbp7  BP7  0 cparasitic c=1.2f
xcwbp8  BP8  0 cparasitic c=1.2f
xcwbp9  BP9  0 cparasitic c=1.2f
xcwbp10 BP10 0 cparasitic c=1.2f
xcwbp11 BP11 0 cparasitic c=1.2f
xcwbp12 BP12 0 cparasitic c=1.2f
xcwbp13 BP13 0 cparasitic c=1.2f
xcwbp14 BP14 0 cparasitic c=1.2f
xcwbp15 BP15 0 cparasitic c=1.2f

* the second and third precharge PMOS of each plate (as MPB in lirmac_prech)
xmxa0  BP0  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb0  BP0  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa1  BP1  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb1  BP1  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa2  BP2  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb2  BP2  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa3  BP3  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb3  BP3  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa4  BP4  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb4  BP4  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa5  BP5  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb5  BP5  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa6  BP6  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb6  BP6  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa7  BP7  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb7  BP7  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa8  BP8  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb8  BP8  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa9  BP9  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb9  BP9  PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa10 BP10 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb10 BP10 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa11 BP11 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb11 BP11 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa12 BP12 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb12 BP12 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa13 BP13 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb13 BP13 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa14 BP14 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb14 BP14 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxa15 BP15 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxb15 BP15 PHBBX VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the extra PMOS's gate line: 32 gates and the PHBB line's 8.4 fF again
xcwphbbx PHBBX 0 cparasitic c=8.4f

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
* PHBBX: at VDD until cycle 3's evaluate ends, then low in each precharge
vphbbx phbbx_s 0 PULSE({vdd} 0 {tc0+3*per+11.3n} {tr} {tr} 8.9n {per})
rphbbx phbbx_s PHBBX 200
vclk  clkc_s 0 PULSE(0 {vdd} {tc0+10n} {tr} {tr} 1.9n {per})
rclk  clkc_s CLKC 200

* evaluate pulses: cycle c rises at 20 + 20 c + 0.6 ns, falls at + 11.0 ns
* TE (T = 15: all four bits) in cycles 0, 1, 4, 5; TEH every cycle
vte te_s 0 PWL(0 0 20.6n 0 20.7n {vdd} 31n {vdd} 31.1n 0 40.6n 0 40.7n {vdd} 51n {vdd} 51.1n 0
+ 100.6n 0 100.7n {vdd} 111n {vdd} 111.1n 0 120.6n 0 120.7n {vdd} 131n {vdd} 131.1n 0)
rte te_s TE 50
vteh teh_s 0 PULSE(0 {vdd} {tc0+tev} {tr} {tr} {tewid} {per})
rteh teh_s TEH 200
* RWL: row 0 in cycles 0, 1, 2, 4, 5, 6; rows 1..14 in 0, 1, 4, 5; row 15 in 0, 4
vrwla rwla_s 0 PWL(0 0 20.6n 0 20.7n {vdd} 31n {vdd} 31.1n 0 40.6n 0 40.7n {vdd} 51n {vdd} 51.1n 0
+ 60.6n 0 60.7n {vdd} 71n {vdd} 71.1n 0 100.6n 0 100.7n {vdd} 111n {vdd} 111.1n 0
+ 120.6n 0 120.7n {vdd} 131n {vdd} 131.1n 0 140.6n 0 140.7n {vdd} 151n {vdd} 151.1n 0)
rrwla rwla_s RWLA 200
vrwlm rwlm_s 0 PWL(0 0 20.6n 0 20.7n {vdd} 31n {vdd} 31.1n 0 40.6n 0 40.7n {vdd} 51n {vdd} 51.1n 0
+ 100.6n 0 100.7n {vdd} 111n {vdd} 111.1n 0 120.6n 0 120.7n {vdd} 131n {vdd} 131.1n 0)
rrwlm rwlm_s RWLM {200/14}
vrwlz rwlz_s 0 PWL(0 0 20.6n 0 20.7n {vdd} 31n {vdd} 31.1n 0 100.6n 0 100.7n {vdd} 111n {vdd} 111.1n 0)
rrwlz rwlz_s RWLZ 200

* all weights 1, written at 2..5 ns (16 rows' WWL through 200/16 ohm)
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
tran 20p 180n 0 50p
let d = v(sum) - v(ref)
meas tran v0 find d at=29.9n
meas tran v1 find d at=49.9n
meas tran v2 find d at=69.9n
meas tran v3 find d at=89.9n
meas tran v4 find d at=109.9n
meas tran v5 find d at=129.9n
meas tran v6 find d at=149.9n
meas tran v7 find d at=169.9n
let s = ((v1 - v0) + (v3 - v2)) / 2
let sw = ((v5 - v4) + (v7 - v6)) / 2
let e = vector(4)
let e[0] = v0 + s / 2
let e[1] = v1 - s / 2
let e[2] = v2 + s / 2
let e[3] = v3 - s / 2
let ew = vector(4)
let ew[0] = v4 + sw / 2
let ew[1] = v5 - sw / 2
let ew[2] = v6 + sw / 2
let ew[3] = v7 - sw / 2
let dev = vecmax(abs(e))
let devw = vecmax(abs(ew))
let sh = vector(4)
let sh[0] = v4 - v0
let sh[1] = v5 - v1
let sh[2] = v6 - v2
let sh[3] = v7 - v3
let shift = vecmax(abs(sh))
let r3_step_mv = s * 1e3
let r3_dev_mv = dev * 1e3
let r3w_dev_mv = devw * 1e3
let r3_shift_mv = shift * 1e3
echo "r3_step_mv = $&r3_step_mv"
echo "r3_dev_mv = $&r3_dev_mv"
echo "r3w_dev_mv = $&r3w_dev_mv"
echo "r3_shift_mv = $&r3_shift_mv"
.endc
.end
