cdac_array: bit weights of the array, each plate stepped alone
.include $ROOT/spice/cdac_array.spice

* A small-signal step: the AC magnitude of TOP at 1 kHz, where every plate sits at its
* source through its driver and TOP's own loads scale all twenty plates alike. The 1 MHz
* runs give TOP's capacitance and each plate's share of it in fF.

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VCM vcm 0 0.8
VH vh 0 0.8
VIN vin 0 0.75

* PLATE LOAD: driver NMOS on, holding the plate at its source; driver PMOS and sampler TG off
.subckt plate_load P S VDD VREF VIN wdn=0.5 wdp=3.8 wsn=0.42 wsp=0.42
XDN P VDD S 0 sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
XDP P VREF VREF VREF sky130_fd_pr__pfet_01v8_hvt w={wdp} l=0.15 ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}
XSN P 0 VIN 0 sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.25 ad={0.29*wsn} as={0.29*wsn} pd={2*wsn+0.58} ps={2*wsn+0.58}
XSP P VDD VIN VDD sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.5 ad={0.29*wsp} as={0.29*wsp} pd={2*wsp+0.58} ps={2*wsp+0.58}
.ends plate_load

* PLATES: one driver output size for every plate, sampler switches by bit
XLM8 m8 sm8 vdd vref vin plate_load wsn=6 wsp=16
XLM7 m7 sm7 vdd vref vin plate_load wsn=3 wsp=8
XLM6 m6 sm6 vdd vref vin plate_load wsn=1.5 wsp=4
XLM5 m5 sm5 vdd vref vin plate_load wsn=0.75 wsp=2
XLM4 m4 sm4 vdd vref vin plate_load wsp=1
XLM3 m3 sm3 vdd vref vin plate_load wsp=0.5
XLM2 m2 sm2 vdd vref vin plate_load
XLM1 m1 sm1 vdd vref vin plate_load
XLM0 m0 sm0 vdd vref vin plate_load
XLMD md smd vdd vref vin plate_load
XLC8 c8 sc8 vdd vref vin plate_load wsn=6 wsp=16
XLC7 c7 sc7 vdd vref vin plate_load wsn=3 wsp=8
XLC6 c6 sc6 vdd vref vin plate_load wsn=1.5 wsp=4
XLC5 c5 sc5 vdd vref vin plate_load wsn=0.75 wsp=2
XLC4 c4 sc4 vdd vref vin plate_load wsp=1
XLC3 c3 sc3 vdd vref vin plate_load wsp=0.5
XLC2 c2 sc2 vdd vref vin plate_load
XLC1 c1 sc1 vdd vref vin plate_load
XLC0 c0 sc0 vdd vref vin plate_load
XLCD cd scd vdd vref vin plate_load
VM8 sm8 0 0 ac 0
VM7 sm7 0 0 ac 0
VM6 sm6 0 0 ac 0
VM5 sm5 0 0 ac 0
VM4 sm4 0 0 ac 0
VM3 sm3 0 0 ac 0
VM2 sm2 0 0 ac 0
VM1 sm1 0 0 ac 0
VM0 sm0 0 0 ac 0
VMD smd 0 0 ac 0
VC8 sc8 0 0 ac 0
VC7 sc7 0 0 ac 0
VC6 sc6 0 0 ac 0
VC5 sc5 0 0 ac 0
VC4 sc4 0 0 ac 0
VC3 sc3 0 0 ac 0
VC2 sc2 0 0 ac 0
VC1 sc1 0 0 ac 0
VC0 sc0 0 0 ac 0
VCD scd 0 0 ac 0

* TOP LOADS, all off: reset switches, equaliser, power-down clamp, comparator input
* Sizes as in cdac_drv and the comparator, under the same names (tests/test_array_loads.py).
XMRT top 0 vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRTP top vdd vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEQ top 0 vh 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMEQP top vdd vh vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCT top 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* comparator input in reset: drain and tail precharged high
XM2 vdd top vdd 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* probe for TOP's capacitance, 1 A at 1 MHz
ITOP 0 top 0 ac 0

* DEVICE UNDER TEST
XA top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array

.control
alter itop acmag = 1
ac lin 1 1meg 1meg
let c = 1 / (2 * pi * 1e6 * mag(v(top)))
set c_top = "$&c"
let c_top_ff = c * 1e15
echo "c_top_ff = $&c_top_ff"
alter itop acmag = 0
foreach p m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd
  alter v$p acmag = 1
  ac lin 1 1k 1k
  let d = mag(v(top))
  set d_$p = "$&d"
  ac lin 1 1meg 1meg
  let c_ff = mag(v(top)) * $c_top * 1e15
  echo "c_ff_$p = $&c_ff"
  alter v$p acmag = 0
end
compose dv values $d_m8 $d_m7 $d_m6 $d_m5 $d_m4 $d_m3 $d_m2 $d_m1 $d_m0 $d_md $d_c8 $d_c7 $d_c6 $d_c5 $d_c4 $d_c3 $d_c2 $d_c1 $d_c0 $d_cd
compose ideal values 256 128 64 32 16 8 4 2 1 1 256 128 64 32 16 8 4 2 1 1
let w = 1024 * dv / (20 * mean(dv))
let weight_err_lsb = vecmax(abs(w - ideal))
let k = 0
foreach p m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd
  let wk = w[k]
  echo "w_$p = $&wk"
  let k = k + 1
end
echo "weight_err_lsb = $&weight_err_lsb"
.endc
.end
