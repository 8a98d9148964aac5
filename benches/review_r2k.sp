lirmac review R2: the read stack against the BP keeper (DC)

vsup VDD 0 {vdd}
vbp  BPX 0 {vdd}
vstk BPX BPS 0
vkp  BPX BPK 0
xcell VDD VDD 0 VDD BPS VDD 0 lirmac_bitcell
vsum SUM 0 {vcm}
vref REF 0 {vcm}
vcmv VCM 0 {vcm}
xprech 0 VDD 0 VDD VCM SUM REF BPK VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD 0 lirmac_prech

.control
set num_threads=1
op
let vdd_v = v(vdd)
* The keeper's and the strong hold's own currents: in DC the strong hold's
* enable has no delay, so -i(vkp) would count it against the stack.
save v(bpx) i(vstk) i(vkp) @n.xprech.xmpk0.nsg13_lv_pmos[ids] @n.xprech.xmps0.nsg13_lv_pmos[ids]
dc vbp 0 $&vdd_v 0.005
let half = vecmax(v(bpx)) / 2
let ik = abs(@n.xprech.xmpk0.nsg13_lv_pmos[ids])
let ih = abs(@n.xprech.xmps0.nsg13_lv_pmos[ids])
let ia = -i(vkp)
meas dc ist find i(vstk) at=$&half
meas dc ikm max ik
meas dc ihm max ih
meas dc iam max ia
let r2k_istack_ua = ist * 1e6
let r2k_ikeep_max_ua = ikm * 1e6
let r2k_ratio = ist / ikm
let r2k_ihold_max_ua = ihm * 1e6
let r2k_pullup_max_ua = iam * 1e6
echo "r2k_istack_ua = $&r2k_istack_ua"
echo "r2k_ikeep_max_ua = $&r2k_ikeep_max_ua"
echo "r2k_ratio = $&r2k_ratio"
echo "r2k_ihold_max_ua = $&r2k_ihold_max_ua"
echo "r2k_pullup_max_ua = $&r2k_pullup_max_ua"
.endc
.end
