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
dc vbp 0 $&vdd_v 0.005
let half = vecmax(v(bpx)) / 2
let ik = -i(vkp)
meas dc ist find i(vstk) at=$&half
meas dc ikm max ik
let r2k_istack_ua = ist * 1e6
let r2k_ikeep_max_ua = ikm * 1e6
let r2k_ratio = ist / ikm
echo "r2k_istack_ua = $&r2k_istack_ua"
echo "r2k_ikeep_max_ua = $&r2k_ikeep_max_ua"
echo "r2k_ratio = $&r2k_ratio"
.endc
.end
