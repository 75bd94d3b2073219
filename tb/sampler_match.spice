orgel-split sampler_match: the same input held on each main plate and its copy, extracted sampler

* SUPPLY
VDD vdd 0 {vdd}

* INPUT THROUGH 500 OHM
* A ramp of 0.41 V/us, the steepest slope of a full-scale sine near Nyquist, through each hold:
* up through 0.52 V at the first, down through 1.18 V at the second, which follows a full-scale
* step onto plates that the sampler has just let go.
VIN vs 0 PWL(0 0.2 1000n 0.61 1000.2n 1.5 2000n 1.09)
RIN vs vin 500

* CONTROLS (0.2 ns edges): enabled at 10 ns, so that tracking starts from plates at VSS
* The converter holds when TOP is let go, two cycles after the sampler closes and half a cycle
* before it opens; the plates' own injection afterwards never reaches TOP, so the figure is read
* at that instant (770 and 1770 ns).
VENI eni 0 PWL(0 0 10n 0 10.2n {vdd})
VSMP smp 0 PWL(0 {vdd} 962n {vdd} 962.2n 0 1000n 0 1000.2n {vdd})

* DEVICE UNDER TEST
XS vin m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd smp eni gn gp vdd 0 sampler

* PLATE LOADS: each plate's units of the array, top plates on VSS
XLM8 0 m8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=256
XLM7 0 m7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=128
XLM6 0 m6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=64
XLM5 0 m5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=32
XLM4 0 m4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=16
XLM3 0 m3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8
XLM2 0 m2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4
XLM1 0 m1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2
XLM0 0 m0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
XLMD 0 md sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
XLC8 0 c8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=256
XLC7 0 c7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=128
XLC6 0 c6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=64
XLC5 0 c5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=32
XLC4 0 c4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=16
XLC3 0 c3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8
XLC2 0 c2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4
XLC1 0 c1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2
XLC0 0 c0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1
XLCD 0 cd sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1

.options klu
.control
set num_threads=1
save v(m8) v(c8) v(m7) v(c7) v(m6) v(c6) v(m5) v(c5) v(m4) v(c4) v(m3) v(c3) v(m2) v(c2) v(m1) v(c1) v(m0) v(c0) v(md) v(cd)
tran 0.1n 1780n 0 0.5n

* DIFFERENCES AT EACH HOLD
let lsb = 1.5 / 1024
let split_8 = v(m8) - v(c8)
let split_7 = v(m7) - v(c7)
let split_6 = v(m6) - v(c6)
let split_5 = v(m5) - v(c5)
let split_4 = v(m4) - v(c4)
let split_3 = v(m3) - v(c3)
let split_2 = v(m2) - v(c2)
let split_1 = v(m1) - v(c1)
let split_0 = v(m0) - v(c0)
let split_d = v(md) - v(cd)
let diffs = vector(20)
meas tran held0 find split_8 at=770n
let diffs[0] = abs(held0) / lsb
meas tran held1 find split_7 at=770n
let diffs[1] = abs(held1) / lsb
meas tran held2 find split_6 at=770n
let diffs[2] = abs(held2) / lsb
meas tran held3 find split_5 at=770n
let diffs[3] = abs(held3) / lsb
meas tran held4 find split_4 at=770n
let diffs[4] = abs(held4) / lsb
meas tran held5 find split_3 at=770n
let diffs[5] = abs(held5) / lsb
meas tran held6 find split_2 at=770n
let diffs[6] = abs(held6) / lsb
meas tran held7 find split_1 at=770n
let diffs[7] = abs(held7) / lsb
meas tran held8 find split_0 at=770n
let diffs[8] = abs(held8) / lsb
meas tran held9 find split_d at=770n
let diffs[9] = abs(held9) / lsb
meas tran held10 find split_8 at=1770n
let diffs[10] = abs(held10) / lsb
meas tran held11 find split_7 at=1770n
let diffs[11] = abs(held11) / lsb
meas tran held12 find split_6 at=1770n
let diffs[12] = abs(held12) / lsb
meas tran held13 find split_5 at=1770n
let diffs[13] = abs(held13) / lsb
meas tran held14 find split_4 at=1770n
let diffs[14] = abs(held14) / lsb
meas tran held15 find split_3 at=1770n
let diffs[15] = abs(held15) / lsb
meas tran held16 find split_2 at=1770n
let diffs[16] = abs(held16) / lsb
meas tran held17 find split_1 at=1770n
let diffs[17] = abs(held17) / lsb
meas tran held18 find split_0 at=1770n
let diffs[18] = abs(held18) / lsb
meas tran held19 find split_d at=1770n
let diffs[19] = abs(held19) / lsb
let diff_max_lsb = vecmax(diffs)
echo "diff_max_lsb = $&diff_max_lsb"
.endc
.end
