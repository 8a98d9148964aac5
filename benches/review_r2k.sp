lirmac review R2: the read stack against the BP keeper (DC)
* One bit cell storing Q = 1 (held by its own write port: WWL = BL = VDD,
* BLB = 0) with RWL on, and the precharge network with PHB off, share one
* forced plate voltage BPX swept from 0 to VDD. i(vstk) is the read stack's
* pull-down, -i(vkp) the keeper's pull-up (its gate from the real inverter
* of BP). The plan asks the stack to win at least 4:1 at sf, -40 C, 1.0 V.
* Figures: r2k_istack_ua (stack at BPX = VDD/2), r2k_ikeep_max_ua (the
* keeper's largest current anywhere on the sweep), r2k_ratio = their ratio.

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
