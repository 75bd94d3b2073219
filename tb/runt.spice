orgel-split runt: EN-low pulses during the decisions, some as long as the runt filter's delay, then a power-down and a wake
.include $ROOT/spice/adc_top.spice

.param tclk = {1/2.6e6}
.param lsb = {vref/1024}
.param tdel = 100n
.param wake = 3
.param ten = {tdel + 3*tclk + 10n}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 2

* INPUT THROUGH 500 OHM
* 600.5 LSB for the first conversion, 450.5 LSB from the middle of its decisions on, 300.5 LSB
* from the power-down on
Vin vin_src 0 PWL(0 {600.5*lsb} {tdel + (15 + wake)*tclk} {600.5*lsb} {tdel + (15 + wake)*tclk + 20n} {450.5*lsb}
+ {tdel + (32.25 + wake)*tclk} {450.5*lsb} {tdel + (32.25 + wake)*tclk + 20n} {300.5*lsb})
Rin vin_src vin 500

* CLOCK
Vclk clk_src 0 PULSE(0 {vdd} {tdel} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 100

* ENABLE
* Rises 10 ns after edge 3; edge 4 is the first to see RGOOD, so every edge below is counted
* for WAKE_CYCLES = 8 and moves by wake - 8. The first conversion decides over edges 16 to 26:
* EN falls for 5, 15 and 30 ns a quarter cycle after edges 18, 20 and 22, and for 3.5 ns under
* the filter's delay after edge 24. The second decides over edges 29 to 39, with EN low for the
* filter's delay after edge 30, which may or may not abort it. The third is cut by 300 ns low
* after edge 40, longer than the filter and the parking delay together, and the converter
* wakes.
* The filter's delay (tfilter) is measured first, in a short run in which EN is high from 10 to
* 60 ns (probe = 1).
.param probe = 0
.param tfilter = 60n
.param t1 = {tdel + (10.25 + wake)*tclk}
.param t2 = {tdel + (12.25 + wake)*tclk}
.param t3 = {tdel + (14.25 + wake)*tclk}
.param t5 = {tdel + (16.25 + wake)*tclk}
.param t6 = {tdel + (22.25 + wake)*tclk}
.param t4 = {tdel + (32.25 + wake)*tclk}
.param wa = {tfilter - 3.5n}
Ven en_src 0 PWL(0 0 9.5n 0 10.5n {probe*vdd} 59.5n {probe*vdd} 60.5n 0
+ {ten-0.5n} 0 {ten+0.5n} {vdd}
+ {t1} {vdd} {t1+1n} 0 {t1+5n} 0 {t1+6n} {vdd}
+ {t2} {vdd} {t2+1n} 0 {t2+15n} 0 {t2+16n} {vdd}
+ {t3} {vdd} {t3+1n} 0 {t3+30n} 0 {t3+31n} {vdd}
+ {t5} {vdd} {t5+1n} 0 {t5+wa} 0 {t5+wa+1n} {vdd}
+ {t6} {vdd} {t6+1n} 0 {t6+tfilter} 0 {t6+tfilter+1n} {vdd}
+ {t4} {vdd} {t4+1n} 0 {t4+300n} 0 {t4+301n} {vdd})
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

* The step is held at 1 ns, as in the other converter decks.
.options klu
.control
save v(vdd) v(clk) v(en) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.cmp) v(xadc.cmpb) v(xadc.top) v(xadc.vh) v(xadc.enb) v(xadc.eni)

* FILTER DELAY
* EN falling to ENB rising, both at mid-supply, in the converter
alterparam probe = 1
reset
tran 1n 250n
meas tran vdd_v find v(vdd) at=1n
let th = vdd_v/2
meas tran t_en when v(en)=$&th fall=1
meas tran t_enb when v(xadc.enb)=$&th rise=1 from=20n
let tfilter = t_enb - t_en
let t_filter_ns = tfilter*1e9
echo "t_filter_ns = $&t_filter_ns"
alterparam probe = 0
alterparam tfilter = $&tfilter
reset

* RUNTS AND WAKE
tran 1n 23.6u
set wr_singlescale
set wr_vecnames
wrdata runt.dat v(clk) v(en) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.cmp) v(xadc.cmpb) v(xadc.top) v(xadc.vh) v(xadc.enb) v(xadc.eni)
.endc
.end
