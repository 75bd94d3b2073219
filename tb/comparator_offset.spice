orgel-split comparator_offset: offset of the comparator as loaded in the converter, by input search
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/cdac_array.spice
.include $ROOT/spice/cdac_drv.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/vcm_gen.spice
.param lsb = {vref/1024}
.param dvin = 0

* SUPPLY, REFERENCE AND THE CONVERTER'S OWN VCM
* The generator sets the hold's static VH - TOP: with an ideal 0.8 V source behind 1 kohm the
* offset at the input read 0.35 mV less at ss_hot, which the near-Nyquist run showed the
* converter does not have.
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10
XG eni vcm vdd 0 vcm_gen

* INPUT AT MID-SCALE PLUS DVIN, THROUGH 500 OHM
VIN vs 0 {vref/2 + dvin}
RIN vs vin 500

* CONTROLS
* One MSB decision: sample, hold at 40 ns, drivers from 92 ns (copy to VREF, main to VSS),
* strobe on the clock's falling edge at 284 ns through the converter's kit gate.
* Enabled from the operating point, so that VCM has settled; the comparator alone is reset by
* its own ENI until 20 ns, so that its latch starts from a known state.
VENI eni 0 {vdd}
VENB enb 0 0
VENC enic 0 PWL(0 0 20n 0 20.2n {vdd})
VTPR tpr 0 PWL(0 {vdd} 40n {vdd} 40.2n 0)
VSMP smp 0 PWL(0 {vdd} 90n {vdd} 90.2n 0)
VDEN den 0 PWL(0 0 92n 0 92.2n {vdd})
VCLK clk 0 PWL(0 {vdd} 284n {vdd} 284.5n 0 474n 0 474.5n {vdd})
VDC dchi 0 {vdd}

* FRONT END AS IN THE CONVERTER
XS vin m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd smp eni gn gp vdd 0 sampler
XA top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array
XD 0 0 0 0 0 0 0 0 0 dchi dchi dchi dchi dchi dchi dchi dchi dchi den tpr eni enb gn gp
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv
Xstb clk den 0 0 vdd vdd cclk sky130_fd_sc_hd__and2b_1
Cwstb cclk 0 20f
XC vh top cclk enic out outb vdd 0 comparator
Cout out 0 5f
Coutb outb 0 5f

* SEARCH
* The threshold is bracketed in +-16 mV of VIN (over 5 sigma of the offset) and halved seven
* times, to 0.25 mV. Both ends must have moved, or the offset lies outside the range and no
* figure is printed.
.options klu
.control
set num_threads=1
save v(top) v(vh) v(out)
* the search state lives in the const plot, which every later plot sees
let lo = -16m
let hi = 16m
let moved_lo = 0
let moved_hi = 0
let diff_lo = 0
let diff_hi = 0
let count = 0
while count < 7
  let trial = (lo + hi) / 2
  alterparam dvin = $&trial
  reset
  tran 0.1n 370n 0 0.5n
  meas tran vdd_v find v(vdd) at=360n
  meas tran vref_v find v(vrefs) at=360n
  meas tran decision find v(out) at=360n
  let dv = v(vh) - v(top)
  meas tran diff find dv at=283n
  set decision_v = "$&decision"
  set diff_v = "$&diff"
  set half_v = "$&vdd_v"
  set vref_s = "$&vref_v"
  setplot const
  destroy all
  let high = $decision_v gt ($half_v / 2)
  if high
    let hi = trial
    let moved_hi = 1
    let diff_hi = $diff_v
  else
    let lo = trial
    let moved_lo = 1
    let diff_lo = $diff_v
  end
  let count = count + 1
end
if moved_lo * moved_hi > 0
  let vin_offset_mv = 1000 * (lo + hi) / 2
  let offset_mv = 1000 * (diff_lo + diff_hi) / 2
  let offset_lsb = offset_mv / (1000 * $vref_s / 1024)
  echo "vin_offset_mv = $&vin_offset_mv"
  echo "offset_mv = $&offset_mv"
  echo "offset_lsb = $&offset_lsb"
else
  echo "search: the threshold lies outside +-16 mV"
end
.endc
.end
