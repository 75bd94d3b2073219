orgel-split hold_delay: the sampling delay at the hold, against input level, after a full-scale swing
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/cdac_array.spice
.include $ROOT/spice/cdac_drv.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/vcm_gen.spice
.param tclk = {1/2.6e6}
.param t12 = 300n
.param thold = {t12+2.5*tclk}
.param v0 = 0.75
.param vprev = 0.75
.param slope = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param b4 = 0
.param b5 = 0
.param b6 = 0
.param b7 = 0
.param b8 = 0
.param b9 = 0

* SUPPLY, REFERENCE AND THE CONVERTER'S OWN VCM
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10
XG eni vcm vdd 0 vcm_gen

* INPUT THROUGH 500 OHM
* The previous input until the plates reconnect, then a ramp of the given slope through v0 at
* the hold: a sine near Nyquist moves at up to 0.41 V/us and its samples alternate sides.
VIN vs 0 PWL(0 {vprev} {t12+0.5*tclk} {vprev} {t12+0.5*tclk+1n} {v0-slope*(thold-t12-0.5*tclk-1n)}
+ 2u {v0+slope*(2u-thold)})
RIN vs vin 500

* CONTROLS (0.2 ns edges), in the converter's order
* From the operating point in sampling, the previous conversion holds at 100 ns and its plates
* take that code's end state from 150 ns (main and copy plate k at VREF for a set bit k+1). The
* next conversion's cycle 12 starts at t12; the hold is 2.5 cycles later, SMP falls and DEN
* rises half a cycle after it with the start values on the plates.
VENI eni 0 {vdd}
VENB enb 0 0
VTPR tpr 0 PWL(0 {vdd} 100n {vdd} 100.2n 0 {t12} 0 {t12+0.2n} {vdd} {thold} {vdd} {thold+0.2n} 0)
VSMP smp 0 PWL(0 {vdd} 150n {vdd} 150.2n 0 {t12+0.5*tclk} 0 {t12+0.2n+0.5*tclk} {vdd}
+ {thold+0.5*tclk} {vdd} {thold+0.2n+0.5*tclk} 0)
VDEN den 0 PWL(0 0 152n 0 152.2n {vdd} {t12} {vdd} {t12+0.2n} 0
+ {thold+0.5*tclk+2n} 0 {thold+2.2n+0.5*tclk} {vdd})
VDM0 dm0 0 PWL(0 {b1*vdd} {t12+1.5*tclk} {b1*vdd} {t12+1.5*tclk+0.2n} 0)
VDC0 dc0 0 PWL(0 {b1*vdd} {t12+1.5*tclk} {b1*vdd} {t12+1.5*tclk+0.2n} {vdd})
VDM1 dm1 0 PWL(0 {b2*vdd} {t12+1.5*tclk} {b2*vdd} {t12+1.5*tclk+0.2n} 0)
VDC1 dc1 0 PWL(0 {b2*vdd} {t12+1.5*tclk} {b2*vdd} {t12+1.5*tclk+0.2n} {vdd})
VDM2 dm2 0 PWL(0 {b3*vdd} {t12+1.5*tclk} {b3*vdd} {t12+1.5*tclk+0.2n} 0)
VDC2 dc2 0 PWL(0 {b3*vdd} {t12+1.5*tclk} {b3*vdd} {t12+1.5*tclk+0.2n} {vdd})
VDM3 dm3 0 PWL(0 {b4*vdd} {t12+1.5*tclk} {b4*vdd} {t12+1.5*tclk+0.2n} 0)
VDC3 dc3 0 PWL(0 {b4*vdd} {t12+1.5*tclk} {b4*vdd} {t12+1.5*tclk+0.2n} {vdd})
VDM4 dm4 0 PWL(0 {b5*vdd} {t12+1.5*tclk} {b5*vdd} {t12+1.5*tclk+0.2n} 0)
VDC4 dc4 0 PWL(0 {b5*vdd} {t12+1.5*tclk} {b5*vdd} {t12+1.5*tclk+0.2n} {vdd})
VDM5 dm5 0 PWL(0 {b6*vdd} {t12+1.5*tclk} {b6*vdd} {t12+1.5*tclk+0.2n} 0)
VDC5 dc5 0 PWL(0 {b6*vdd} {t12+1.5*tclk} {b6*vdd} {t12+1.5*tclk+0.2n} {vdd})
VDM6 dm6 0 PWL(0 {b7*vdd} {t12+1.5*tclk} {b7*vdd} {t12+1.5*tclk+0.2n} 0)
VDC6 dc6 0 PWL(0 {b7*vdd} {t12+1.5*tclk} {b7*vdd} {t12+1.5*tclk+0.2n} {vdd})
VDM7 dm7 0 PWL(0 {b8*vdd} {t12+1.5*tclk} {b8*vdd} {t12+1.5*tclk+0.2n} 0)
VDC7 dc7 0 PWL(0 {b8*vdd} {t12+1.5*tclk} {b8*vdd} {t12+1.5*tclk+0.2n} {vdd})
VDM8 dm8 0 PWL(0 {b9*vdd} {t12+1.5*tclk} {b9*vdd} {t12+1.5*tclk+0.2n} 0)
VDC8 dc8 0 PWL(0 {b9*vdd} {t12+1.5*tclk} {b9*vdd} {t12+1.5*tclk+0.2n} {vdd})

* FRONT END AS IN THE CONVERTER, COMPARATOR IN RESET
XS vin m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd smp eni gn gp vdd 0 sampler
XA top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array
XD dm8 dm7 dm6 dm5 dm4 dm3 dm2 dm1 dm0 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 den tpr eni enb gn gp
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv
Cwgn gn 0 20f
Cwgp gp 0 20f
XC vh top 0 eni out outb vdd 0 comparator
Cout out 0 5f
Coutb outb 0 5f

* RUNS
* At each level the input ramps up and then down through v0 after the mirror input: VH - TOP,
* read once the plates hold their start values, moves by attenuation x slope x delay either way,
* so half the difference over the two slopes is the delay and the static terms drop out.
.options klu
.control
set num_threads=1
save v(top) v(vh)
let slope_v_per_s = 0.41e6
* level 0: 0.15 V after 1.35 V (code 921)
alterparam v0 = 0.15
alterparam vprev = 1.35
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
alterparam b4 = 1
alterparam b5 = 0
alterparam b6 = 0
alterparam b7 = 1
alterparam b8 = 1
alterparam b9 = 1
alterparam slope = 410000
reset
tran 0.1n 1.56u 0 2n
let d = v(vh) - v(top)
meas tran d_up_0 find d at=1.55u
set d_up_0_v = "$&d_up_0"
setplot const
destroy all
alterparam slope = -410000
reset
tran 0.1n 1.56u 0 2n
let d = v(vh) - v(top)
meas tran d_down_0 find d at=1.55u
set d_down_0_v = "$&d_down_0"
setplot const
destroy all
* level 1: 0.75 V after 0.75 V (code 512)
alterparam v0 = 0.75
alterparam vprev = 0.75
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 0
alterparam b6 = 0
alterparam b7 = 0
alterparam b8 = 0
alterparam b9 = 1
alterparam slope = 410000
reset
tran 0.1n 1.56u 0 2n
let d = v(vh) - v(top)
meas tran d_up_1 find d at=1.55u
set d_up_1_v = "$&d_up_1"
setplot const
destroy all
alterparam slope = -410000
reset
tran 0.1n 1.56u 0 2n
let d = v(vh) - v(top)
meas tran d_down_1 find d at=1.55u
set d_down_1_v = "$&d_down_1"
setplot const
destroy all
* level 2: 1.35 V after 0.15 V (code 102)
alterparam v0 = 1.35
alterparam vprev = 0.15
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 1
alterparam b6 = 1
alterparam b7 = 0
alterparam b8 = 0
alterparam b9 = 0
alterparam slope = 410000
reset
tran 0.1n 1.56u 0 2n
let d = v(vh) - v(top)
meas tran d_up_2 find d at=1.55u
set d_up_2_v = "$&d_up_2"
setplot const
destroy all
alterparam slope = -410000
reset
tran 0.1n 1.56u 0 2n
let d = v(vh) - v(top)
meas tran d_down_2 find d at=1.55u
set d_down_2_v = "$&d_down_2"
setplot const
destroy all
* attenuation from the static part of VH - TOP at the two outer levels
let mid_0 = ($d_up_0_v + $d_down_0_v) / 2
let mid_2 = ($d_up_2_v + $d_down_2_v) / 2
let attenuation = (mid_2 - mid_0) / (1.35 - 0.15)
echo "attenuation = $&attenuation"
let delay_0_ns = 1e9 * ($d_down_0_v - $d_up_0_v) / (2 * attenuation * slope_v_per_s)
let delay_1_ns = 1e9 * ($d_down_1_v - $d_up_1_v) / (2 * attenuation * slope_v_per_s)
let delay_2_ns = 1e9 * ($d_down_2_v - $d_up_2_v) / (2 * attenuation * slope_v_per_s)
echo "delay_0_ns = $&delay_0_ns"
echo "delay_1_ns = $&delay_1_ns"
echo "delay_2_ns = $&delay_2_ns"
.endc
.end
