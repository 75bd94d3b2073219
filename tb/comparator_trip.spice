orgel-split comparator_trip: input offset of the drawn comparator alone, nominal devices, by input search
.include $ROOT/spice/comparator.spice
.options klu
.param vcm = 0.8
.param dvin = 0

* SUPPLY
VDD vdd 0 {vdd}

* INPUTS AS IN THE CONVERTER
* INP holds C_H and INN the array's TOP, both about 3 pF. The 100 kohm feeds set them at the
* operating point and leave them floating for the strobe (300 ns time constant), so the
* comparator's kick stays on them as it does in a conversion.
VIP vip 0 {vcm + dvin / 2}
VIN vin 0 {vcm - dvin / 2}
RIP vip inp 100k
RIN vin inn 100k
CH inp 0 3p
CTOP inn 0 3p

* ENABLE AND STROBE
* ENI from low (latch reset) at 2 ns, CLK from low (precharge) at 10 ns, 100 ps edges behind
* the output resistance of a small kit gate
VENI enis 0 PWL(0 0 2n 0 2.1n {vdd})
VCLK clks 0 PWL(0 0 10n 0 10.1n {vdd})
RENI enis eni 2k
RCLK clks clk 2k

XC inp inn clk eni out outb vdd 0 comparator
Cout out 0 5f
Coutb outb 0 5f

* SEARCH
* The trip point is bracketed in +-4 mV and halved ten times (8 uV). OUT is read 50 ns after
* the strobe, later than a decision on 0.1 LSB at ss_cold (about 37 ns). Both ends must have
* moved, or the offset lies outside the bracket and no figure is printed.
.control
set num_threads=1
save v(out) v(vdd)
let lo = -4m
let hi = 4m
let moved_lo = 0
let moved_hi = 0
let count = 0
while count < 10
  let trial = (lo + hi) / 2
  alterparam dvin = $&trial
  reset
  tran 50p 60n 0 0.2n
  meas tran decision find v(out) at=60n
  meas tran vdd_v find v(vdd) at=60n
  set decision_v = "$&decision"
  set vdd_s = "$&vdd_v"
  setplot const
  destroy all
  if $decision_v gt ($vdd_s / 2)
    let hi = trial
    let moved_hi = 1
  else
    let lo = trial
    let moved_lo = 1
  end
  let count = count + 1
end
if moved_lo * moved_hi > 0
  let offset_mv = 1000 * (lo + hi) / 2
  echo "offset_mv = $&offset_mv"
else
  echo "search: the trip point lies outside +-4 mV"
end

* DECISION TIME
* 0.1 LSB either side of the trip point, from the strobe's edge to the latch input that falls
* (SB for a high decision, RB for a low one): OUT itself moves only when the decision differs
* from the reset state.
let step = 0.1 * 1.5 / 1024
let centre = (lo + hi) / 2
let worst = 0
foreach side 1 -1
  let trial = centre + $side * step
  alterparam dvin = $&trial
  reset
  save v(clk) v(xc.sb) v(xc.rb) v(vdd)
  tran 50p 60n 0 0.2n
  meas tran vdd_v find v(vdd) at=5n
  let half = vdd_v / 2
  meas tran t_clk when v(clk)=$&half rise=1
  if $side > 0
    meas tran t_out when v(xc.sb)=$&half fall=1
  else
    meas tran t_out when v(xc.rb)=$&half fall=1
  end
  let took = (t_out - t_clk) * 1e9
  set took_v = "$&took"
  setplot const
  destroy all
  if $took_v > worst
    let worst = $took_v
  end
end
echo "decision_ns = $&worst"
.endc
.end
