orgel-split wake: two wakes from power-down, EN 40 ns before and 1 ns after a rising clock edge
.include $ROOT/spice/adc_top.spice

.param tclk = {1/2.6e6}
.param lsb = {vref/1024}
.param tdel = 100n
.param wake = 3
.param ten1 = {tdel + 3*tclk - 40n}
.param toff = {tdel + (32.8 + wake)*tclk}
.param ten2 = {tdel + (35 + wake)*tclk + 1n}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 2

* INPUT THROUGH 500 OHM
* Low for the first wake, full scale for the second; it moves while the converter is off.
Vin vin_src 0 PWL(0 {3.5*lsb} {toff+0.2u} {3.5*lsb} {toff+0.22u} {1020.5*lsb})
Rin vin_src vin 500

* CLOCK AND ENABLE
* Clock edges cross mid-supply 0.5 ns after tdel + n tclk. EN crosses 40 ns before edge 3, so
* that edge already sees RGOOD (up to 18 ns after EN in pwr_wake) and the first sampling is the
* shortest. The first code comes on edge 17 + WAKE_CYCLES and the second 13 edges later; EN
* falls 2.8 cycles after that and rises again 1 ns after edge 35 + WAKE_CYCLES, which RGOOD
* misses. The latest first code, RGOOD just after an edge, comes at most RGOOD's delay later
* than this one.
Vclk clk_src 0 PULSE(0 {vdd} {tdel} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 100
Ven en_src 0 PWL(0 0 {ten1-0.5n} 0 {ten1+0.5n} {vdd} {toff} {vdd} {toff+1n} 0
+ {ten2-0.5n} 0 {ten2+0.5n} {vdd})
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

* The comparator regenerates within a few ns: at time steps over 1 ns its small-input
* decisions become numerical, so the step is held at 1 ns.
.options klu
.control
save v(clk) v(en) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.cmp) v(xadc.cmpb) v(xadc.top) v(xadc.vdds) v(xadc.vcm) v(xadc.rgood)
+ v(vdd) v(vref_src) i(vdd) i(vref)
* the second wake's second code comes on edge 63 + 2 WAKE_CYCLES (26.64 us)
tran 1n 27.4u
let ptot = -(v(vdd)*i(vdd) + v(vref_src)*i(vref))
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(en) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.cmp) v(xadc.cmpb) v(xadc.top) v(xadc.vdds) v(xadc.vcm) v(xadc.rgood) ptot
.endc
.end
