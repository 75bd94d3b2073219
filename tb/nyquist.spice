orgel-split nyquist: the converter samples a -0.5 dBFS sine near Nyquist after one wake
.include $ROOT/spice/adc_top.spice

.param tclk = {1/2.6e6}
.param fs = {2.6e6/13}
.param lsb = {vref/1024}
.param ten = 1.5u
.param fin = {fs*11/24}
.param amplitude = {0.944*vref/2}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 2

* INPUT THROUGH 500 OHM
* 11 cycles in 24 conversions: each conversion samples a new phase, at up to 0.42 V/us.
Vin vin_src 0 SIN({vref/2} {amplitude} {fin})
Rin vin_src vin 500

* CLOCK AND ENABLE
Vclk clk_src 0 PULSE(0 {vdd} 100n 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 100
Ven en_src 0 PWL(0 0 {ten} 0 {ten+1n} {vdd})
Ren en_src en 1k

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

* The step is held at 1 ns, as in the codes deck.
.options klu
.control
save v(clk) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(vin_src) v(xadc.tprk) v(xadc.cmp) v(xadc.cmpb)
tran 1n 131u
set wr_singlescale
set wr_vecnames
wrdata nyquist.dat v(clk) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(vin_src) v(xadc.tprk) v(xadc.cmp) v(xadc.cmpb)
.endc
.end
