cdac_drv: hold injection, hold step and bit-8 steps, input charge
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/cdac_array.spice
.include $ROOT/spice/cdac_drv.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/vcm_gen.spice
.param lsb = {vref/1024}

* SUPPLY, REFERENCE AND THE CONVERTER'S OWN VCM
* The generator is enabled from the operating point, so VCM has settled by the hold and the
* injection is read at the converter's own VCM level.
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10
VENV envcm 0 {vdd}
XG envcm vcm vdd 0 vcm_gen
VIN vs 0 0.6
RIN vs vin 500

* CONTROLS (0.2 ns edges)
VENI eni 0 PWL(0 0 50n 0 50.2n {vdd})
VENB enb 0 PWL(0 {vdd} 50n {vdd} 50.2n 0)
VTPR tpr 0 PWL(0 {vdd} 450n {vdd} 450.2n 0)
VSMP smp 0 PWL(0 {vdd} 642n {vdd} 642.2n 0)
VDEN den 0 PWL(0 0 642n 0 642.2n {vdd})
VDM8 dm8 0 PWL(0 0 1026.6n 0 1026.8n {vdd})
VDC8 dc8 0 PWL(0 {vdd} 1411.2n {vdd} 1411.4n 0)
VDC1 dchi 0 {vdd}

XS vin m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd smp eni gn gp vdd 0 sampler
XA top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array
XD dm8 0 0 0 0 0 0 0 0 dc8 dchi dchi dchi dchi dchi dchi dchi dchi den tpr eni enb gn gp
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv

* COMPARATOR ON TOP AND VH, precharged as between strobes
VCLK clk 0 0
XC vh top clk eni out outb vdd 0 comparator
Cout out 0 5f
Coutb outb 0 5f

.options klu
.control
set num_threads=1
save v(vdd) v(top) v(vh) v(m8) v(c8) v(m7) v(c7) v(md) v(cd) i(veni) i(venb) i(vtpr) i(vsmp) i(vden) i(vdm8) i(vdc8)
tran 0.05n 1800n 0 1n
let lsbv = 1.5 / 1024
let vddv = v(vdd)[0]
meas tran t0 find v(top) at=449n
meas tran v0 find v(vh) at=449n
meas tran t1 find v(top) at=640n
meas tran v1 find v(vh) at=640n
let inj_diff_lsb = ((t1 - v1) - (t0 - v0)) / lsbv
echo "inj_diff_lsb = $&inj_diff_lsb"
let inj_top_mv = (t1 - t0) * 1000
let inj_vh_mv = (v1 - v0) * 1000
echo "inj_top_mv = $&inj_top_mv"
echo "inj_vh_mv = $&inj_vh_mv"
* hold step: all plates, settle at +180 ns against +380 ns
* The residues are read on TOP - VH, as the comparator compares them: after each step the
* comparator's idle tail node recharges through its input pair for some 100 ns and pulls both
* inputs with it, which TOP alone would count as settling.
let dtop = v(top) - v(vh)
meas tran h1 find dtop at=822.2n
meas tran h2 find dtop at=1022.2n
let hold_err_lsb = abs(h1 - h2) / lsbv
echo "hold_err_lsb = $&hold_err_lsb"
meas tran a1 find dtop at=1206.8n
meas tran a2 find dtop at=1406.8n
let m8_err_lsb = abs(a1 - a2) / lsbv
let m8_step_mv = (a2 - h2) * 1000
echo "m8_step_mv = $&m8_step_mv"
echo "m8_err_lsb = $&m8_err_lsb"
meas tran b1 find dtop at=1591.4n
meas tran b2 find dtop at=1791.4n
let c8_err_lsb = abs(b1 - b2) / lsbv
let c8_step_mv = (b2 - a2) * 1000
echo "c8_step_mv = $&c8_step_mv"
echo "c8_err_lsb = $&c8_err_lsb"
* plates in hold: main VSS, copy VREF, dummies
meas tran m7_v find v(m7) at=1000n
meas tran c7_v find v(c7) at=1000n
meas tran md_v find v(md) at=1000n
meas tran cd_v find v(cd) at=1000n
* input charge over swing, fF
meas tran qeni integ i(veni) from=50n to=90n
meas tran qenb integ i(venb) from=50n to=90n
meas tran qtpr integ i(vtpr) from=449n to=500n
meas tran qsmp integ i(vsmp) from=641n to=700n
meas tran qden integ i(vden) from=641n to=700n
meas tran qdm8 integ i(vdm8) from=1026n to=1060n
meas tran qdc8 integ i(vdc8) from=1411n to=1450n
let cin_eni_ff = abs(qeni) / vddv * 1e15
let cin_enb_ff = abs(qenb) / vddv * 1e15
let cin_tpr_ff = abs(qtpr) / vddv * 1e15
let cin_smp_ff = abs(qsmp) / vddv * 1e15
let cin_den_ff = abs(qden) / vddv * 1e15
let cin_dm8_ff = abs(qdm8) / vddv * 1e15
let cin_dc8_ff = abs(qdc8) / vddv * 1e15
echo "cin_eni_ff = $&cin_eni_ff"
echo "cin_enb_ff = $&cin_enb_ff"
echo "cin_tpr_ff = $&cin_tpr_ff"
echo "cin_smp_ff = $&cin_smp_ff"
echo "cin_den_ff = $&cin_den_ff"
echo "cin_dm8_ff = $&cin_dm8_ff"
echo "cin_dc8_ff = $&cin_dc8_ff"
.endc
.end
