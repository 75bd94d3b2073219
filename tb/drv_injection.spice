cdac_drv: reset and hold injection, TOP against VH
.param lsb = {vref/1024}

* TOP LOAD: 37 rows of 31 MIM units, each its own instance, as the array's extracted TOP
* (3.05 pF at tt) that tracks the cap corners like C_H
.subckt top_row T VSS
XC00 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC01 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC02 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC03 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC04 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC05 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC06 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC07 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC08 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC09 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC10 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC11 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC12 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC13 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC14 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC15 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC16 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC17 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC18 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC19 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC20 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC21 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC22 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC23 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC24 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC25 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC26 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC27 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC28 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC29 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC30 T VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends top_row
XT00 top 0 top_row
XT01 top 0 top_row
XT02 top 0 top_row
XT03 top 0 top_row
XT04 top 0 top_row
XT05 top 0 top_row
XT06 top 0 top_row
XT07 top 0 top_row
XT08 top 0 top_row
XT09 top 0 top_row
XT10 top 0 top_row
XT11 top 0 top_row
XT12 top 0 top_row
XT13 top 0 top_row
XT14 top 0 top_row
XT15 top 0 top_row
XT16 top 0 top_row
XT17 top 0 top_row
XT18 top 0 top_row
XT19 top 0 top_row
XT20 top 0 top_row
XT21 top 0 top_row
XT22 top 0 top_row
XT23 top 0 top_row
XT24 top 0 top_row
XT25 top 0 top_row
XT26 top 0 top_row
XT27 top 0 top_row
XT28 top 0 top_row
XT29 top 0 top_row
XT30 top 0 top_row
XT31 top 0 top_row
XT32 top 0 top_row
XT33 top 0 top_row
XT34 top 0 top_row
XT35 top 0 top_row
XT36 top 0 top_row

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
