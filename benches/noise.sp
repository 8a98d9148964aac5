lirmac_comp input-referred noise, an estimate from .noise
VS VDDS 0 {vdd}
* half VDD, a reference level for the measures only
VHALF HALF 0 {vdd/2}
RS VDDS VDD 1
* copy A: one strobe near the trip
VPA INPS 0 {vcm}
RPA INPS INPA 500
CPA INPA 0 700f
VNA INNS 0 {vcm}
RNA INNS INNA 500
CNA INNA 0 700f
VC CLKS 0 PWL(0 0 0.5n 0 0.6n {vdd})
RC CLKS CLKC 200
VT4 T4S 0 {vdd}
RT4 T4S T4 200
XA CLKC INPA INNA DIPA DINA OUTPA OUTNA VDD 0 lirmac_comp
XTA DIPA DINA 0 0 0 0 T4 0 INPA INNA VDD 0 lirmac_trim
CLPA OUTPA 0 10f
CLNA OUTNA 0 10f
* copy B: frozen at the integration point
.param vdi=1.0
VCB CLKB 0 {vdd}
VINB INPB 0 dc {vcm} ac 1
VINNB INNB 0 dc {vcm}
VHP HP 0 {vdi}
VSP HP DIPB 0
VHN HN 0 {vdi}
VSN HN DINB 0
XB CLKB INPB INNB DIPB DINB OUTPB OUTNB VDD 0 lirmac_comp
XTB DIPB DINB 0 0 0 0 VDD 0 INPB INNB VDD 0 lirmac_trim
HP OP 0 VSP 1000
HN ON 0 VSN 1000
.control
set num_threads=1
save v(clkc) v(dipa) v(xa.dipb) v(half)
tran 5p 3n
meas tran tclk when v(clkc)=v(half) rise=1
meas tran tdi when v(xa.dipb)=v(half) rise=1
meas tran vdicross find v(dipa) at=tdi
let tint = tdi - tclk
let tintns = tint * 1e9
let fghz = 1e-9 / (2 * tint)
let vdiv = (v(dipa)[0] + vdicross) / 2
let fmax = 1 / (2 * tint)
echo "t_int_ns = $&tintns"
echo "noise_bw_ghz = $&fghz"
echo "vdi_v = $&vdiv"
alterparam vdi = $&vdiv
reset
noise v(op,on) vinb dec 20 1k $&fmax
setplot noise2
let nmv = inoise_total * 1e3
echo "noise_mv = $&nmv"
echo "note: noise_mv is an estimate from .noise at the integration point, input pair only"
.endc
.end
