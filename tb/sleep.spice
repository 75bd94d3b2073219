orgel-split sleep: power-down entered mid-conversion at full scale, then the clock left running
.include $ROOT/spice/adc_top.spice

.param tclk = {1/2.6e6}
.param tdel = 100n
.param wake = 3
.param ton = {tdel + 3*tclk - 1n}
.param toff = {tdel + (14.25 + wake)*tclk}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 2

* INPUT AND CLOCK
Vin vin_src 0 1.5
Rin vin_src vin 500
Vclk clk_src 0 PULSE(0 {vdd} {tdel} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 100

* ENABLE
* Edge 4 is the first to see RGOOD, so cycle p of the first conversion starts on edge
* 6 + WAKE_CYCLES + p. EN falls a quarter cycle after the rising edge that switches the plates by
* the sixth decision.
Ven en_src 0 PWL(0 0 {ton-0.5n} 0 {ton+0.5n} {vdd} {toff-0.5n} {vdd} {toff+0.5n} 0)
Ren en_src en 100

* CONVERTER
Xadc vdd 0 vref vin clk en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy adc_top

* OUTPUT LOADS
Cd9 d9 0 50f
Cd8 d8 0 50f
Cd7 d7 0 50f
Cd6 d6 0 50f
Cd5 d5 0 50f
Cd4 d4 0 50f
Cd3 d3 0 50f
Cd2 d2 0 50f
Cd1 d1 0 50f
Cd0 d0 0 50f
Cdrdy drdy 0 50f

* The step is held at 1 ns while converting, as in the other converter decks.
.options klu
.control
save v(en) v(vdd) v(vref_src) i(vdd) i(vref) i(vin) v(xadc.vdds) v(xadc.cmp) v(xadc.cmpb)
+ v(xadc.top) v(xadc.vh) v(xadc.vcm)
+ v(xadc.tprk) v(xadc.smpk) v(xadc.denk) v(xadc.cclk) v(xadc.clki) v(xadc.xload.tree)
+ v(xadc.dmk8) v(xadc.dck8) v(xadc.dmk0) v(xadc.dck0)
tran 2n 12.1u
let itot = -(i(vdd) + i(vref))
let ivin = -i(vin)
set wr_singlescale
set wr_vecnames
wrdata sleep.dat itot ivin v(en) v(xadc.vdds) v(xadc.cmp) v(xadc.cmpb) v(xadc.top) v(xadc.vh)
+ v(xadc.vcm) v(xadc.tprk) v(xadc.smpk) v(xadc.denk) v(xadc.cclk) v(xadc.clki) v(xadc.xload.tree)
+ v(xadc.dmk8) v(xadc.dck8) v(xadc.dmk0) v(xadc.dck0)
.endc
.end
