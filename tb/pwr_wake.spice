pwr_wake: power switch off current, wake at a rising EN, VDDS droop under the clock tree, runt filter and parking delay
.include $ROOT/spice/pwr_switch.spice
.include $ROOT/spice/adc_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY, ENABLE, CLOCK
vdd vdd 0 {vdd}
* EN rises at 3 us, 1 ns edges through 1k; a 30 ns low runt at 6.5 us, low for good at 7 us
ven0 en0 0 pwl(0 0 3u 0 3.001u {vdd} 6.5u {vdd} 6.501u 0 6.531u 0 6.532u {vdd} 7u {vdd} 7.001u 0 8u 0)
ren en0 en 1k
* the clock through 100 ohm, as in the converter decks (an ideal source into the clock cell
* left ngspice's step at a clock edge too small once the switch was extracted)
vclk clk_src 0 pulse(0 {vdd} 0.1u 1n 1n 191.3n 384.6n)
rclk clk_src clk 100

* SWITCH
xp en vdd vdds eni enb rgood 0 pwr_switch

* ENABLE LOADS
* Every gate on ENI and ENB in the other blocks, with its source and drain on its own rail, on a
* supply of their own so that vdd carries the switch's current alone. The drawn blocks' wiring
* on the two lines is one capacitor each, from their extracted netlists: 225 fF on ENI (drivers
* 216, comparator 7, sampler 1) and 12 fF on ENB (drivers).
vdl vdl 0 {vdd}
xld eni enb vdl 0 drv_enable_load
xls eni vdl 0 sampler_enable_load
xlc eni vdl 0 comparator_enable_load
xlv eni vdl 0 vcm_enable_load
xwi eni 0 sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
xwb enb 0 sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27
* the logic's reset input, as in adc_top
xrb enb 0 0 vdd vdds rst sky130_fd_sc_hd__buf_1

.subckt drv_plate_load ENI VDD VSS
XMNGA VSS ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPGA VDD ENI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drv_plate_load

.subckt drv_enable_load ENI ENB VDD VSS
XMNDEB VSS ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDEB VDD ENI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNTPB VSS ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTPB VDD ENI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNTPC VSS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTPC VDD ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCI VSS ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPCI VDD ENI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 ENI VDD VSS drv_plate_load
XM7 ENI VDD VSS drv_plate_load
XM6 ENI VDD VSS drv_plate_load
XM5 ENI VDD VSS drv_plate_load
XM4 ENI VDD VSS drv_plate_load
XM3 ENI VDD VSS drv_plate_load
XM2 ENI VDD VSS drv_plate_load
XM1 ENI VDD VSS drv_plate_load
XM0 ENI VDD VSS drv_plate_load
XMD ENI VDD VSS drv_plate_load
XC8 ENI VDD VSS drv_plate_load
XC7 ENI VDD VSS drv_plate_load
XC6 ENI VDD VSS drv_plate_load
XC5 ENI VDD VSS drv_plate_load
XC4 ENI VDD VSS drv_plate_load
XC3 ENI VDD VSS drv_plate_load
XC2 ENI VDD VSS drv_plate_load
XC1 ENI VDD VSS drv_plate_load
XC0 ENI VDD VSS drv_plate_load
XCD ENI VDD VSS drv_plate_load
.ends drv_enable_load

.subckt sampler_enable_load ENI VDD VSS
XMN2 VSS ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 VDD ENI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sampler_enable_load

.subckt comparator_enable_load ENI VDD VSS
XQ2P VDD ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ2N VSS ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR3P VDD ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR3N VSS ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator_enable_load

.subckt vcm_enable_load ENI VDD VSS
XIP VDD ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN VSS ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPF VDD ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends vcm_enable_load

* VDDS LOAD
* the clock input cell and the logic's stand-in, as adc_top places them
xclkin clk 0 0 vdd vdds clki sky130_fd_sc_hd__clkbuf_2
xload clki vdds 0 logic_load

* The extracted switch carries wiring capacitances of a few aF; the default charge tolerance
* (1e-14 C) is over five times the charge of a 1 fF node at 1.8 V, so the step control could
* not see them and the step collapsed at a clock edge at ss_hot under signoff's start-up file.
.options chgtol=1e-16

.control
set num_threads=1
save vdd en vdds rgood eni enb clki vdd#branch
tran 0.2n 7.2u
meas tran vdd_v find v(vdd) at=1u
let th90 = 0.9*vdd_v
let th99 = 0.99*vdd_v
let th50 = 0.5*vdd_v
meas tran i_off avg i(vdd) from=1u to=2.9u
meas tran vdds_off max v(vdds) from=1u to=2.9u
meas tran rgood_off max v(rgood) from=0 to=2.95u
meas tran t_en when v(en)=0.9 rise=1
meas tran t_v90 when v(vdds)=$&th90 rise=1
meas tran t_v99 when v(vdds)=$&th99 rise=1
meas tran t_rg when v(rgood)=$&th50 rise=1
meas tran vdds_at_rg find v(vdds) when v(rgood)=$&th50 rise=1
meas tran rgood_min min v(rgood) from=4u to=6u
meas tran vdds_min min v(vdds) from=4u to=6u
meas tran vdds_avg avg v(vdds) from=4.0000u to=5.9231u
* rising clock edge at 4.3306 us
meas tran vdds_10ns find v(vdds) at=4.3406u
meas tran vdds_min_edge min v(vdds) from=4.33u to=4.40u
meas tran i_on avg i(vdd) from=4.0000u to=5.9231u
let i_off_na = -i_off*1e9
let t_vdds90_ns = (t_v90 - t_en)*1e9
let t_vdds99_ns = (t_v99 - t_en)*1e9
let t_rgood_ns = (t_rg - t_en)*1e9
let droop_peak_mv = (vdd_v - vdds_min)*1e3
let droop_avg_mv = (vdd_v - vdds_avg)*1e3
let i_on_ua = -i_on*1e6
echo "i_off_na = $&i_off_na"
echo "vdds_off_v = $&vdds_off"
echo "rgood_off_v = $&rgood_off"
echo "t_vdds90_ns = $&t_vdds90_ns"
echo "t_vdds99_ns = $&t_vdds99_ns"
echo "t_rgood_ns = $&t_rgood_ns"
echo "vdds_at_rgood_v = $&vdds_at_rg"
echo "rgood_on_min_v = $&rgood_min"
echo "droop_peak_mv = $&droop_peak_mv"
echo "droop_avg_mv = $&droop_avg_mv"
let droop_10ns_mv = (vdd_v - vdds_10ns)*1e3
let droop_edge_mv = (vdd_v - vdds_min_edge)*1e3
echo "droop_edge_mv = $&droop_edge_mv"
echo "droop_10ns_after_edge_mv = $&droop_10ns_mv"
echo "i_on_ua = $&i_on_ua"
* runt: ENB and ENI must not move; the last fall: ENB after the filter, ENI after the parking delay
meas tran enb_runt_max max v(enb) from=6.5u to=6.9u
meas tran eni_runt_min min v(eni) from=6.5u to=6.9u
meas tran t_off when v(en)=$&th50 fall=2
meas tran t_enb when v(enb)=$&th50 rise=1 from=6.9u
meas tran t_eni when v(eni)=$&th50 fall=1 from=6.9u
let runt_enb_v = enb_runt_max
let runt_eni_droop_v = vdd_v - eni_runt_min
let t_filter_ns = (t_enb - t_off)*1e9
let t_park_ns = (t_eni - t_enb)*1e9
echo "runt_enb_v = $&runt_enb_v"
echo "runt_eni_droop_v = $&runt_eni_droop_v"
echo "t_filter_ns = $&t_filter_ns"
echo "t_park_ns = $&t_park_ns"
.endc
.end
