logic_load: the logic's stand-in on VDDS as adc_top places it, its power from VDD and its leakage
.include $ROOT/spice/pwr_switch.spice
.include $ROOT/spice/adc_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk = {1/2.6e6}

* SUPPLY, ENABLE, CLOCK
* 26 clock cycles, then the clock stays low for the leakage
Vdd vdd 0 {vdd}
Ven en_src 0 PWL(0 0 100n 0 101n {vdd})
Ren en_src en 1k
Vclk clk_src 0 PULSE(0 {vdd} 400n 1n 1n {tclk/2-1n} {tclk} 26)
Rclk clk_src clk 100

* RAIL AND CLOCK INPUT AS IN ADC_TOP
Xpwr en vdd vdds eni enb rgood 0 pwr_switch
Xclkin clk 0 0 vdd vdds clki sky130_fd_sc_hd__clkbuf_2

* STAND-IN
* Its rail is fed through a 0 V source, so that the current is its own and not the clock input
* cell's.
Vrail vdds rail 0
Xload clki rail 0 logic_load

.options klu
.control
save vdd clki rail vrail#branch
tran 1n 12.5u
* power over cycles 6 to 19 of the clock, leakage from 1 us after its last cycle
meas tran iavg avg i(vrail) from=2.7077u to=7.7077u
meas tran ileak avg i(vrail) from=11.4u to=12.4u
meas tran vdd_v find v(vdd) at=1u
let p_uw = iavg*vdd_v*1e6
let i_leak_na = ileak*1e9
echo "p_uw = $&p_uw"
echo "i_leak_na = $&i_leak_na"
.endc
.end
