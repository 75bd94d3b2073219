vcm_start: VCM generator from power-down into the reset load
.include $ROOT/spice/vcm_gen.spice

* SUPPLY
vdd vdd 0 {vdd}
* ENABLE: 1 ns edge at 1 us through 1k
ven0 en0 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren en0 en 1k

* GENERATOR
xg en vcm vdd 0 vcm_gen

* RESET LOAD, SWITCHES ON FROM 0.5 US
vtpr tp 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
rtpr tp tg 1k
* reset switch to the DAC top plate
xst top tg vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset switch to the hold capacitor
xsh vh tg vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.8 pF DAC top plate
xct top 0 sky130_fd_pr__cap_mim_m3_1 w=37.27 l=37.27
* 3 pF hold capacitor
xch vh 0 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

.control
set num_threads=1
save vcm top vdd#branch
tran 2n 12u
meas tran vcm_v find v(vcm) at=12u
meas tran top_end find v(top) at=12u
meas tran i_off avg i(vdd) from=0.5u to=0.99u
meas tran i_on avg i(vdd) from=11u to=12u
let dev = abs(v(vcm) - vcm_v)/vcm_v
meas tran t_last when dev=0.01 cross=last
let t_settle_us = (t_last - 1u)*1e6
let i_off_na = -i_off*1e9
let i_on_ua = -i_on*1e6
let top_err_mv = (vcm_v - top_end)*1e3
echo "vcm_v = $&vcm_v"
echo "t_settle_us = $&t_settle_us"
echo "i_on_ua = $&i_on_ua"
echo "i_off_na = $&i_off_na"
echo "top_err_mv = $&top_err_mv"
.endc
.end
