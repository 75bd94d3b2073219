orgel-split codes: wake once, then eight DC inputs across full scale
.include $ROOT/spice/adc_top.spice

.param tclk = {1/2.6e6}
.param tconv = {13*tclk}
.param lsb = {vref/1024}
.param ten = 1.5u
.param tfirst = 10.1u
.param tchg = {tfirst - 6*tclk}
.param tedge = 20n

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 2

* INPUT THROUGH 500 OHM
* Each level changes in the middle of the conversion before the one that samples it.
Vin vin_src 0 PWL(0 {1020.5*lsb}
+ {tchg} {1020.5*lsb} {tchg+tedge} {3.5*lsb}
+ {tchg+tconv} {3.5*lsb} {tchg+tconv+tedge} {853.5*lsb}
+ {tchg+2*tconv} {853.5*lsb} {tchg+2*tconv+tedge} {200.5*lsb}
+ {tchg+3*tconv} {200.5*lsb} {tchg+3*tconv+tedge} {682.5*lsb}
+ {tchg+4*tconv} {682.5*lsb} {tchg+4*tconv+tedge} {341.5*lsb}
+ {tchg+5*tconv} {341.5*lsb} {tchg+5*tconv+tedge} {512.5*lsb}
+ {tchg+6*tconv} {512.5*lsb} {tchg+6*tconv+tedge} {511.5*lsb})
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

* The comparator regenerates within a few ns: at time steps over 1 ns its small-input
* decisions become numerical, so the step is held at 1 ns.
.control
save v(clk) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.top) v(xadc.cmp) v(xadc.cmpb) v(vdd) v(vref_src) i(vdd) i(vref)
tran 1n 46.2u
let ptot = -(v(vdd)*i(vdd) + v(vref_src)*i(vref))
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(clk) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.top) v(xadc.cmp) v(xadc.cmpb) ptot
.endc
.end
