orgel-split codes: wake once, then eight DC inputs across full scale
.include $ROOT/spice/adc_top.spice

.param tclk = {1/2.6e6}
.param tconv = {13*tclk}
.param lsb = {vref/1024}
.param wake = 3
.param tdel = 100n
.param ten = 1.5u
* EN rises between clock edges 3 and 4, edge 4 sees RGOOD and the first code comes on edge
* 18 + WAKE_CYCLES
.param tfirst = {tdel + (18 + wake)*tclk}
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
Vclk clk_src 0 PULSE(0 {vdd} {tdel} 1n 1n {tclk/2-1n} {tclk})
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
* The sampler's gate lines and every plate driver's gates are written out for the time from
* sampler off to the first driver conducting. CD's PMOS gate is DENB and its NMOS gate ENB.
.options klu
.control
save v(clk) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.top) v(xadc.cmp) v(xadc.cmpb) v(vdd) v(vref_src) i(vdd) i(vref)
+ v(xadc.gn) v(xadc.gp) v(xadc.enb) v(xadc.xdrv.denb) v(xadc.xdrv.mdng) v(xadc.xdrv.m8ng)
+ v(xadc.xdrv.m7ng) v(xadc.xdrv.m6ng) v(xadc.xdrv.m5ng) v(xadc.xdrv.m4ng) v(xadc.xdrv.m3ng)
+ v(xadc.xdrv.m2ng) v(xadc.xdrv.m1ng) v(xadc.xdrv.m0ng) v(xadc.xdrv.c8ng) v(xadc.xdrv.c7ng)
+ v(xadc.xdrv.c6ng) v(xadc.xdrv.c5ng) v(xadc.xdrv.c4ng) v(xadc.xdrv.c3ng) v(xadc.xdrv.c2ng)
+ v(xadc.xdrv.c1ng) v(xadc.xdrv.c0ng) v(xadc.xdrv.m8pg) v(xadc.xdrv.m7pg) v(xadc.xdrv.m6pg)
+ v(xadc.xdrv.m5pg) v(xadc.xdrv.m4pg) v(xadc.xdrv.m3pg) v(xadc.xdrv.m2pg) v(xadc.xdrv.m1pg)
+ v(xadc.xdrv.m0pg) v(xadc.xdrv.c8pg) v(xadc.xdrv.c7pg) v(xadc.xdrv.c6pg) v(xadc.xdrv.c5pg)
+ v(xadc.xdrv.c4pg) v(xadc.xdrv.c3pg) v(xadc.xdrv.c2pg) v(xadc.xdrv.c1pg) v(xadc.xdrv.c0pg)
* the last code comes 7 conversions after the first (43.18 us)
tran 1n 44.3u
let ptot = -(v(vdd)*i(vdd) + v(vref_src)*i(vref))
let pref = -v(vref_src)*i(vref)
let smp_gn = v(xadc.gn)
let smp_gp = v(xadc.gp)
let ng_m8 = v(xadc.xdrv.m8ng)
let ng_m7 = v(xadc.xdrv.m7ng)
let ng_m6 = v(xadc.xdrv.m6ng)
let ng_m5 = v(xadc.xdrv.m5ng)
let ng_m4 = v(xadc.xdrv.m4ng)
let ng_m3 = v(xadc.xdrv.m3ng)
let ng_m2 = v(xadc.xdrv.m2ng)
let ng_m1 = v(xadc.xdrv.m1ng)
let ng_m0 = v(xadc.xdrv.m0ng)
let ng_md = v(xadc.xdrv.mdng)
let ng_c8 = v(xadc.xdrv.c8ng)
let ng_c7 = v(xadc.xdrv.c7ng)
let ng_c6 = v(xadc.xdrv.c6ng)
let ng_c5 = v(xadc.xdrv.c5ng)
let ng_c4 = v(xadc.xdrv.c4ng)
let ng_c3 = v(xadc.xdrv.c3ng)
let ng_c2 = v(xadc.xdrv.c2ng)
let ng_c1 = v(xadc.xdrv.c1ng)
let ng_c0 = v(xadc.xdrv.c0ng)
let ng_cd = v(xadc.enb)
let pg_m8 = v(xadc.xdrv.m8pg)
let pg_m7 = v(xadc.xdrv.m7pg)
let pg_m6 = v(xadc.xdrv.m6pg)
let pg_m5 = v(xadc.xdrv.m5pg)
let pg_m4 = v(xadc.xdrv.m4pg)
let pg_m3 = v(xadc.xdrv.m3pg)
let pg_m2 = v(xadc.xdrv.m2pg)
let pg_m1 = v(xadc.xdrv.m1pg)
let pg_m0 = v(xadc.xdrv.m0pg)
let pg_c8 = v(xadc.xdrv.c8pg)
let pg_c7 = v(xadc.xdrv.c7pg)
let pg_c6 = v(xadc.xdrv.c6pg)
let pg_c5 = v(xadc.xdrv.c5pg)
let pg_c4 = v(xadc.xdrv.c4pg)
let pg_c3 = v(xadc.xdrv.c3pg)
let pg_c2 = v(xadc.xdrv.c2pg)
let pg_c1 = v(xadc.xdrv.c1pg)
let pg_c0 = v(xadc.xdrv.c0pg)
let pg_cd = v(xadc.xdrv.denb)
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(clk) v(drdy) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.top) v(xadc.cmp) v(xadc.cmpb) ptot pref
+ smp_gn smp_gp ng_m8 ng_m7 ng_m6 ng_m5 ng_m4 ng_m3 ng_m2 ng_m1 ng_m0 ng_md ng_c8 ng_c7 ng_c6
+ ng_c5 ng_c4 ng_c3 ng_c2 ng_c1 ng_c0 ng_cd pg_m8 pg_m7 pg_m6 pg_m5 pg_m4 pg_m3 pg_m2 pg_m1
+ pg_m0 pg_c8 pg_c7 pg_c6 pg_c5 pg_c4 pg_c3 pg_c2 pg_c1 pg_c0 pg_cd
.endc
.end
