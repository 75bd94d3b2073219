orgel-split hold_kick: VH - TOP at the hold after an input step into the sampling phase
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/cdac_array.spice
.include $ROOT/spice/cdac_drv.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/vcm_gen.spice
.param tclk = {1/2.6e6}
.param t12 = 300n
.param dmprev = 0
.param dcprev = 1

* SUPPLY, REFERENCE AND THE CONVERTER'S OWN VCM
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10
XG eni vcm vdd 0 vcm_gen

* INPUT AT MID-SCALE THROUGH 500 OHM
VIN vs 0 {vref/2}
RIN vs vin 500

* CONTROLS (0.2 ns edges), in the converter's order
* From the operating point in sampling, the plates take the previous conversion's end state
* (main plates at dmprev, copy plates at dcprev) from 150 ns. The new conversion's cycle 12
* starts at t12: TPR rises and DEN falls, SMP rises half a cycle later, TPR falls 2.5 cycles
* after t12 (the hold, at 1261.5 ns), and SMP falls and DEN rises half a cycle after that. The
* data lines take their start values half a cycle before the hold, on the rising edge into
* cycle 1, as the logic loads them.
VENI eni 0 {vdd}
VENB enb 0 0
VTPR tpr 0 PWL(0 {vdd} 100n {vdd} 100.2n 0 {t12} 0 {t12+0.2n} {vdd}
+ {t12+2.5*tclk} {vdd} {t12+0.2n+2.5*tclk} 0)
VSMP smp 0 PWL(0 {vdd} 150n {vdd} 150.2n 0 {t12+0.5*tclk} 0 {t12+0.2n+0.5*tclk} {vdd}
+ {t12+3*tclk} {vdd} {t12+0.2n+3*tclk} 0)
VDEN den 0 PWL(0 0 150n 0 150.2n {vdd} {t12} {vdd} {t12+0.2n} 0
+ {t12+3*tclk} 0 {t12+0.2n+3*tclk} {vdd})
VDM dm 0 PWL(0 {dmprev*vdd} {t12+2*tclk} {dmprev*vdd} {t12+0.2n+2*tclk} 0)
VDC dc 0 PWL(0 {dcprev*vdd} {t12+2*tclk} {dcprev*vdd} {t12+0.2n+2*tclk} {vdd})

* FRONT END AS IN THE CONVERTER, COMPARATOR IN RESET
XS vin m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd smp eni gn gp vdd 0 sampler
XA top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array
XD dm dm dm dm dm dm dm dm dm dc dc dc dc dc dc dc dc dc den tpr eni enb gn gp
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv
Cwgn gn 0 20f
Cwgp gp 0 20f
XC vh top 0 eni out outb vdd 0 comparator
Cout out 0 5f
Coutb outb 0 5f

* RUNS
* Previous end state all plates at VSS, all at VREF, and main at VSS with copy at VREF: input
* steps of +VREF/2, -VREF/2 and none, whose sampling charge moves VCM up to the hold. VH - TOP
* is read 20 ns after the hold, once the equaliser has opened.
.options klu
.control
set num_threads=1
save v(top) v(vh) v(vcm)
alterparam dmprev = 0
alterparam dcprev = 0
reset
tran 0.1n 1.29u 0 2n
meas tran vcm_hold_v find v(vcm) at=1261n
set vcm_hold_s = "$&vcm_hold_v"
let d = v(vh) - v(top)
meas tran d_up find d at=1281.5n
set d_up_v = "$&d_up"
alterparam dmprev = 1
alterparam dcprev = 1
reset
tran 0.1n 1.29u 0 2n
let d = v(vh) - v(top)
meas tran d_down find d at=1281.5n
set d_down_v = "$&d_down"
alterparam dmprev = 0
alterparam dcprev = 1
reset
tran 0.1n 1.29u 0 2n
let d = v(vh) - v(top)
meas tran d_still find d at=1281.5n
meas tran vref_v find v(vrefs) at=1261n
let kick_uv_per_v = 1e6 * ($d_up_v - $d_down_v) / vref_v
let d_up_uv = 1e6 * $d_up_v
let d_down_uv = 1e6 * $d_down_v
let d_still_uv = 1e6 * d_still
echo "vcm_hold_v = $vcm_hold_s"
echo "d_up_uv = $&d_up_uv"
echo "d_down_uv = $&d_down_uv"
echo "d_still_uv = $&d_still_uv"
echo "kick_uv_per_v = $&kick_uv_per_v"
.endc
.end
