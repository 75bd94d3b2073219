* comparator input-referred noise, a .noise estimate
* METHOD
* devices are silent in a transient, so the noise is a .noise estimate.
* XT strobes once at INP = INN = VCM: T_int is the integration phase,
* CLK edge to XP 0.5 V below VDD (the cross-coupled NMOS turns on).
* XN is held in that phase for .noise: CLK high, XP/XN at VDD - 0.25 V and
* DP/DN at VDD through 1 kH chokes (a DC bias, open above 10 kHz).
* The differential input-referred density of XP/XN is weighted by the
* integration window, sinc^2(pi f T_int), and integrated 100 kHz to 20 GHz:
* noise_uv is that rms. The regeneration phase adds its own noise divided
* by the integration gain; it is left out.
.include $ROOT/spice/comparator.spice
.param vcm=0.8
VDD vdd 0 {vdd}
VEN eni 0 {vdd}
VCM vcm 0 {vcm}

* TRANSIENT FOR T_INT
VCT clkt 0 pulse(0 {vdd} 10n 0.2n 0.2n 40n 100n)
XT vcm vcm clkt eni outt outbt vdd 0 comparator
CLT outt 0 5f
CLBT outbt 0 5f

* NOISE BIAS
VIP inp 0 dc {vcm} ac 0.5
VIN inn 0 dc {vcm} ac -0.5
XN inp inn vdd eni outn outbn vdd 0 comparator
CLN outn 0 5f
CLBN outbn 0 5f
VXB xb 0 {vdd-0.25}
LXP xn.xp xb 1k
LXN xn.xn xb 1k
LDP xn.dp vdd 1k
LDN xn.dn vdd 1k

.control
set num_threads=1
* XN's chokes are shorts during the transient: held by 1 kH, XN could not leave its operating
* point in some mismatch draws (time step too small), and it plays no part in T_int.
alter lxp = 1n
alter lxn = 1n
alter ldp = 1n
alter ldn = 1n
save v(vdd) v(clkt) v(xt.xp) v(xt.xn)
tran 20p 60n
meas tran vdd_v find v(vdd) at=1n
let vh = vdd_v/2
let vx = vdd_v-0.5
meas tran tclk when v(clkt)=$&vh rise=1
meas tran tx when v(xt.xp)=$&vx fall=1
let tint = tx-tclk
let tint_ns = tint*1e9
echo "tint_ns = $&tint_ns"
delete all
alter lxp = 1k
alter lxn = 1k
alter ldp = 1k
alter ldn = 1k
noise v(xn.xp,xn.xn) vip dec 40 100k 20g
setplot noise1
let f = frequency
let x = pi*f*tran1.tint
let sx = sin(x)/x
let w = sx*sx
let s = inoise_spectrum*inoise_spectrum
let ws = s*w
let tot = integ(ws)
let n = length(tot)
let noise_uv = sqrt(tot[n-1])*1e6
let sflat = inoise_spectrum[40]*1e9
echo "nv_rthz_1meg = $&sflat"
echo "noise_uv = $&noise_uv"
.endc
.end
