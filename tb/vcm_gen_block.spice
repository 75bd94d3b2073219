vcm_gen_block: VCM generator alone from power-down into 4 pF, its start and overshoot
.include $ROOT/spice/vcm_gen.spice

* SUPPLY, ENABLE: 1 ns edge at 1 us through 1k
vdd vdd 0 {vdd}
ven0 en0 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren en0 en 1k

* GENERATOR INTO THE TOP PLATE AND THE HOLD NODE, AS A KIT MIM
xg en vcm vdd 0 vcm_gen
xload vcm 0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.options klu
.control
set num_threads=1
save vcm vdd#branch
tran 2n 8u
meas tran vcm_v find v(vcm) at=8u
meas tran vcm_peak max v(vcm) from=1u to=8u
meas tran i_on avg i(vdd) from=7u to=8u
let dev = abs(v(vcm) - vcm_v)/vcm_v
meas tran t_last when dev=0.01 cross=last
let t_settle_us = (t_last - 1u)*1e6
let overshoot_pct = 100*(vcm_peak - vcm_v)/vcm_v
let i_on_ua = -i_on*1e6
echo "t_settle_us = $&t_settle_us"
echo "overshoot_pct = $&overshoot_pct"
echo "i_on_ua = $&i_on_ua"
.endc
.end
