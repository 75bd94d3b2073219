vcm_first_hold: VCM at the first hold after enable, in the converter's reset sequence
.include $ROOT/spice/pwr_switch.spice
.include $ROOT/spice/vcm_gen.spice
.include $ROOT/spice/cdac_drv.spice
.include $ROOT/spice/cdac_array.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/comparator.spice
.param tclk = {1/2.6e6}
.param vinlevel = 0
* extra sampling cycles of the first conversion, sar_ctrl's WAKE_CYCLES (tests/test_wake_cycles.py)
.param wake = 3
* the earliest first hold, 3.5 + wake cycles after EN, less 1 ns
.csparam holdt = {1u + (3.5 + wake)*tclk - 1n}

* SUPPLY, REFERENCE
vdd vdd 0 {vdd}
vref vref 0 {vref}

* ENABLE: 1 ns edge at 1 us through 1k
ven0 en0 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren en0 en 1k
xpwr en vdd vdds eni enb rgood 0 pwr_switch

* GENERATOR
xg eni vcm vdd 0 vcm_gen

* CONVERTER IN RESET AFTER WAKE
* TPR is high from the start, so TOP and VH follow VCM from ENI's rise. DEN is low and the
* plates float from VSS, where power-down parked them, until SMP rises two cycles after EN.
* VCM is read just before the earliest first hold, 3.5 + wake cycles after EN.
vtpr tp 0 {vdd}
rtpr tp tpr 1k
vsmp sp 0 pwl(0 0 {1u+2*tclk} 0 {1u+2*tclk+1n} {vdd})
rsmp sp smp 1k
vden dn 0 0
rden dn den 1k
vin vin_src 0 {vinlevel*vref}
rin vin_src vin 500
xdrv 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 den tpr eni enb gn gp
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv
xarr top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array
xsmp vin m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd smp eni gn gp vdd 0 sampler
xcmp vh top 0 eni out outb vdd 0 comparator

.options klu
.control
set num_threads=1
save vcm
let hold = holdt

* INPUT AT VSS
alterparam vinlevel = 0
reset
tran 2n 10u
meas tran low_hold find v(vcm) at=$&hold
meas tran low_end find v(vcm) at=10u
set low_hold = "$&low_hold"
set low_end = "$&low_end"

* INPUT AT FULL SCALE
alterparam vinlevel = 1
reset
tran 2n 10u
meas tran full_hold find v(vcm) at=$&hold
meas tran full_end find v(vcm) at=10u
set full_hold = "$&full_hold"
set full_end = "$&full_end"

let low_pct = 100*($low_hold - $low_end)/$low_end
let full_pct = 100*($full_hold - $full_end)/$full_end
echo "input at VSS: VCM $low_hold V at the first hold, $low_end V settled ($&low_pct %)"
echo "input at full scale: VCM $full_hold V at the first hold, $full_end V settled ($&full_pct %)"
compose holds values $low_hold $full_hold
compose errors values $&low_pct $&full_pct
let vmin = vecmin(holds)
let vmax = vecmax(holds)
let worst = vecmax(abs(errors))
echo "vcm_first_hold_min_v = $&vmin"
echo "vcm_first_hold_max_v = $&vmax"
echo "vcm_first_hold_err_pct = $&worst"
.endc
.end
