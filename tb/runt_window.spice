orgel-split runt_window: EN-low pulses across the runt filter's delay, the plates' reset against the logic's

.param width = 200n
.param tfall = 25n

* SUPPLY, REFERENCE AND VCM
* VCM only carries the reset switches' channels here, so the bench drives it.
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vcm vcm_src 0 0.8
Rcm vcm_src vcm 1k

* ENABLE
* Low from the start (power-down), up at 5 ns, low again at 25 ns for the width under test; 1 ns
* edges through 100 ohm, as in the converter decks.
Ven en_src 0 PWL(0 0 4.5n 0 5.5n {vdd} {tfall-0.5n} {vdd} {tfall+0.5n} 0
+ {tfall+width-0.5n} 0 {tfall+width+0.5n} {vdd})
Ren en_src en 100

* POWER SWITCH
Xpwr en vdd vdds eni enb rgood 0 pwr_switch

* PLATE DRIVERS AND TOP-PLATE RESET
* As in the decisions: TPR low, the drivers enabled on their start values, the sampler's gate
* lines off. The reset gate TPRB = AOI21(TPR, ENI, ENB) drives TPRQ, the switches' gate node.
Xdrv 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 eni enb 0 vdd
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv
Xtop top 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* LOGIC RESET INPUT
* The kit cell that adc_top puts between ENB and the logic's reset, on the logic's rail VDDS
Xrst enb 0 0 vdd vdds rst sky130_fd_sc_hd__buf_1
Xrail vdds 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

.options klu
.control
save vdd en enb rst xdrv.tprq eni

* FILTER DELAY
* One pulse longer than the filter: EN falling to ENB rising, both at mid-supply
tran 0.2n 200n
meas tran vdd_v find v(vdd) at=1n
let th = vdd_v/2
meas tran t_en when v(en)=$&th fall=1
meas tran t_enb when v(enb)=$&th rise=1 from=20n
let tf = t_enb - t_en
let t_filter_ns = tf*1e9
echo "t_filter_ns = $&t_filter_ns"
set tf_text = "$&tf"
set vdd_text = "$&vdd_v"
setplot const

* WIDTH SWEEP
* 21 widths from 3 ns under the filter's delay to 1 ns over it, 0.2 ns apart. At each, the peak of
* TPRQ and of the kit cell's output after EN falls: under a tenth of VDD a reset is untouched,
* over half it has acted, between the two it is partial. ENI, which parks the plates and turns
* the VCM generator off, must then fall the whole way (under a tenth of VDD) or not at all (over
* nine tenths). The width disagrees unless the two resets and ENI are all untouched or all have
* acted.
let tf = $tf_text
let vdd_v = $vdd_text
let disagree = 0
let untouched = 0
let acted = 0
let t_threshold_ns = 0
let k = 0
while k < 21
  let w = tf - 3n + k*0.2n
  alterparam width = $&w
  reset
  let tstop = 25n + w + 60n
  tran 0.2n $&tstop
  meas tran enb_peak max v(enb) from=20n
  meas tran plate_peak max v(xdrv.tprq) from=20n
  meas tran logic_peak max v(rst) from=20n
  meas tran eni_low min v(eni) from=20n
  let plate = (plate_peak gt 0.1*vdd_v) + (plate_peak gt 0.5*vdd_v)
  let logic = (logic_peak gt 0.1*vdd_v) + (logic_peak gt 0.5*vdd_v)
  let park = (eni_low lt 0.9*vdd_v) + (eni_low lt 0.1*vdd_v)
  let bad = (plate ne logic) | (plate eq 1) | (park ne plate)
  let none = (plate eq 0) & (logic eq 0) & (park eq 0)
  let both = (plate eq 2) & (logic eq 2) & (park eq 2)
  let width_ns = w*1e9
  echo "width $&width_ns ns: ENB $&enb_peak V, TPRQ $&plate_peak V, logic reset $&logic_peak V, ENI down to $&eni_low V, disagree $&bad"
  set bad_text = "$&bad"
  set none_text = "$&none"
  set both_text = "$&both"
  set run = $curplot
  setplot const
  destroy $run
  let disagree = disagree + $bad_text
  let untouched = untouched + $none_text
  if ($both_text eq 1) & (acted eq 0)
    let t_threshold_ns = w*1e9
  end
  let acted = acted + $both_text
  let k = k + 1
end

* FIGURES
* The count stands only if the sweep crossed the filter: some widths left both resets untouched
* and some made both act.
if (untouched gt 0) & (acted gt 0)
  echo "runt_disagree = $&disagree"
  echo "t_threshold_ns = $&t_threshold_ns"
else
  echo "runt_window: the sweep did not cross the filter ($&untouched untouched, $&acted acted)"
end
.endc
.end
