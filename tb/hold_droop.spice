orgel-split hold_droop: VH - TOP drift over a conversion's decisions in hold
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
* after t12 (the hold, at 1261.5 ns), and SMP falls and DEN rises half a cycle after that.
VENI eni 0 {vdd}
VENB enb 0 0
VTPR tpr 0 PWL(0 {vdd} 100n {vdd} 100.2n 0 {t12} 0 {t12+0.2n} {vdd}
+ {t12+2.5*tclk} {vdd} {t12+0.2n+2.5*tclk} 0)
VSMP smp 0 PWL(0 {vdd} 150n {vdd} 150.2n 0 {t12+0.5*tclk} 0 {t12+0.2n+0.5*tclk} {vdd}
+ {t12+3*tclk} {vdd} {t12+0.2n+3*tclk} 0)
VDEN den 0 PWL(0 0 150n 0 150.2n {vdd} {t12} {vdd} {t12+0.2n} 0
+ {t12+3*tclk} 0 {t12+0.2n+3*tclk} {vdd})
VDM dm 0 PWL(0 {dmprev*vdd} {t12+2.5*tclk} {dmprev*vdd} {t12+0.2n+2.5*tclk} 0)
VDC dc 0 PWL(0 {dcprev*vdd} {t12+2.5*tclk} {dcprev*vdd} {t12+0.2n+2.5*tclk} {vdd})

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

* RUN
* The end state of a mid-scale code, so no input step, held for a whole conversion: VH - TOP
* from the first strobe (hold + 1 cycle) to the last (hold + 10 cycles). The comparator stays in
* reset, so its kickback is left to the offset search.
.options klu
.control
set num_threads=1
save v(top) v(vh)
* The step is held at 1 ns: when the drivers take the floating plates at the start of the
* decisions, TOP moves by several mV within a few ns, and at 5 ns that left a numerical tail
* of 0.4 mV on TOP at the first strobe.
tran 0.1n 5.2u 0 1n
let d = v(vh) - v(top)
meas tran d_first find d at=1645.5n
meas tran d_last find d at=5107.0n
let droop_v_per_s = (d_last - d_first) / (9 * 384.615n)
let droop_uv = 1e6 * (d_last - d_first)
echo "droop_uv = $&droop_uv"
echo "droop_v_per_s = $&droop_v_per_s"
.endc
.end
