vcm_start: VCM generator from power-down into the converter's reset path
.include $ROOT/spice/pwr_switch.spice
.include $ROOT/spice/vcm_gen.spice
.include $ROOT/spice/cdac_drv.spice
.include $ROOT/spice/cdac_array.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/comparator.spice

* SUPPLY, REFERENCE
vdd vdd 0 {vdd}
vref vref 0 {vref}
* ENABLE: 1 ns edge at 1 us through 1k
ven0 en0 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren en0 en 1k
xpwr en vdd vdds eni enb rgood 0 pwr_switch

* GENERATOR
xg eni vcm vdd 0 vcm_gen

* CONVERTER LOAD, SAMPLING FROM ENABLE ON
* TPR and SMP are high, so TOP and VH stay on VCM and the plates follow VIN once ENI rises.
vtpr tp 0 {vdd}
rtpr tp tpr 1k
rsmp tp smp 1k
vden dn 0 0
rden dn den 1k
vin vin_src 0 {vref/2}
rin vin_src vin 500
xdrv 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd den tpr eni enb gn gp
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv
xarr top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array
xsmp vin m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd smp eni gn gp vdd 0 sampler
xcmp vh top 0 eni out outb vdd 0 comparator

.options klu
.control
set num_threads=1
save vcm top vh vdd#branch vref#branch
tran 2n 10u
meas tran vcm_v find v(vcm) at=10u
meas tran top_end find v(top) at=10u
meas tran vh_end find v(vh) at=10u
meas tran i_off avg i(vdd) from=0.5u to=0.99u
meas tran i_on avg i(vdd) from=9u to=10u
let dev = abs(v(vcm) - vcm_v)/vcm_v
meas tran t_last when dev=0.01 cross=last
let t_settle_us = (t_last - 1u)*1e6
let i_off_na = -i_off*1e9
let i_on_ua = -i_on*1e6
let top_err_mv = (vcm_v - top_end)*1e3
let vh_err_mv = (vcm_v - vh_end)*1e3
echo "vcm_v = $&vcm_v"
echo "t_settle_us = $&t_settle_us"
echo "i_on_ua = $&i_on_ua"
echo "i_off_na = $&i_off_na"
echo "top_err_mv = $&top_err_mv"
echo "vh_err_mv = $&vh_err_mv"
.endc
.end
