cdac_drv: reset and hold injection, TOP against VH
.include $ROOT/spice/cdac_array.spice
.param lsb = {vref/1024}

* TOP LOAD: the array itself, extracted, with every plate on VSS, so TOP's capacitance follows
* the drawn array's units and wiring at every corner
XA top 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac_array

* SUPPLIES, REFERENCE AND VCM
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10
VCM vcms 0 0.8
RCM vcms vcm 1k
CCM vcm 0 10p

* CONTROLS: 0.2 ns edges through 200 ohm, as from a kit buffer
VENI enis 0 PWL(0 0 50n 0 50.2n {vdd})
VENB enbs 0 PWL(0 {vdd} 50n {vdd} 50.2n 0)
VTPR tprs 0 PWL(0 {vdd} 450n {vdd} 450.2n 0)
RENI enis eni 200
RENB enbs enb 200
RTPR tprs tpr 200
* sampler tracking: its gate lines hold the interlock, so every plate is released
VGN gns 0 {vdd}
VGP gps 0 0
RGN gns gn 200
RGP gps gp 200
VDEN dens 0 0
RDEN dens den 200
VDATA data 0 0

XD data data data data data data data data data data data data data data data data data data den tpr eni enb gn gp
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv

.options klu
.control
set num_threads=1
save v(top) v(vh)
tran 0.1n 700n 0 1n
let lsbv = 1.5 / 1024
meas tran t0 find v(top) at=449n
meas tran v0 find v(vh) at=449n
meas tran t1 find v(top) at=640n
meas tran v1 find v(vh) at=640n
let inj_diff_lsb = ((t1 - v1) - (t0 - v0)) / lsbv
let inj_top_mv = (t1 - t0) * 1000
let inj_vh_mv = (v1 - v0) * 1000
echo "inj_diff_lsb = $&inj_diff_lsb"
echo "inj_top_mv = $&inj_top_mv"
echo "inj_vh_mv = $&inj_vh_mv"
.endc
.end
