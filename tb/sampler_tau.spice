sampler tau(VIN): lag of the sampled input through the bench's 500 ohm, at the converter's own hold
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/cdac_array.spice
.include $ROOT/spice/cdac_drv.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/vcm_gen.spice

* SUPPLY, REFERENCE AND THE CONVERTER'S OWN VCM
* Each step's charge kicks VCM, and its recovery is part of the lag that the converter samples.
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10
XG eni vcm vdd 0 vcm_gen

* CONTROLS: tracking, TOP and VH at VCM, drivers off
VENI eni 0 {vdd}
VENB enb 0 0
VSMP smp 0 {vdd}
VTPR tpr 0 {vdd}
VDEN den 0 0

* INPUT: level, settle 380 ns, 5 mV step, every 600 ns
* Then full-scale settling: down to 0 V at 4.2 us and up to 1 V, the slowest level, at 4.98 us.
VIN vs 0 PWL(0 0 400n 0 400.1n 0.005 600n 0.005 620n 0.25 1000n 0.25
+ 1000.1n 0.255 1200n 0.255 1220n 0.5 1600n 0.5 1600.1n 0.505
+ 1800n 0.505 1820n 0.75 2200n 0.75 2200.1n 0.755 2400n 0.755
+ 2420n 1 2800n 1 2800.1n 1.005 3000n 1.005 3020n 1.25 3400n 1.25
+ 3400.1n 1.255 3600n 1.255 3620n 1.495 4000n 1.495 4000.1n 1.5
+ 4200n 1.5 4200.1n 0 4980n 0 4980.1n 1)
RIN vs vin 500

* DEVICE UNDER TEST
XS vin m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd smp eni gn gp vdd 0 sampler
XA top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array
XD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 den tpr eni enb gn gp
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv
* comparator in reset, as while sampling
XC vh top 0 eni out outb vdd 0 comparator
Cout out 0 5f
Coutb outb 0 5f

.options klu
.control
set num_threads=1
save v(vs) v(m8) v(c8) v(top) v(vh) v(vrefs)
tran 0.1n 5.76u 0 0.5n

* TAU
* What the converter holds is each plate against TOP - VH. After each 0.25 V ramp, VCM still
* recovers when the 5 mV step comes, and the current that it draws through the source leaves a
* slow drift on that error; the line fitted to the 50 ns before each step is taken off it.
* tau = integral of the error left over the 60 ns after the step, over the step.
let vsamp = (v(m8) + v(c8)) / 2 - v(top) + v(vh)
let err = v(vs) - vsamp
let taus = vector(7)
let k = 0
while k < 7
  let ts = 400n + k * 600n
  let dt = time - ts
  let wpre = (dt ge -50n) * (dt lt -1n)
  let n = mean(wpre)
  let tm = mean(dt * wpre) / n
  let em = mean(err * wpre) / n
  let slope = (mean(dt * err * wpre) / n - tm * em) / (mean(dt * dt * wpre) / n - tm * tm)
  let w = (dt ge 0) * (dt lt 60n)
  let area = integ((err - em - slope * (dt - tm)) * w)
  let taus[k] = area[length(area) - 1] / 0.005
  let tns = taus[k] * 1e9
  echo "tau_$&k = $&tns ns"
  let k = k + 1
end
let tau_var_ns = (vecmax(taus) - vecmin(taus)) * 1e9
let tau_max_ns = vecmax(taus) * 1e9
echo "tau_max_ns = $&tau_max_ns"
echo "tau_var_ns = $&tau_var_ns"

* SETTLING
* M8 and C8 against TOP - VH, two clock cycles (770 ns) after each full-scale step
meas tran vref_v find v(vrefs) at=4199n
let vm8 = v(m8) - v(top) + v(vh)
let vc8 = v(c8) - v(top) + v(vh)
meas tran m8_down find vm8 at=4970n
meas tran c8_down find vc8 at=4970n
meas tran m8_up find vm8 at=5750n
meas tran c8_up find vc8 at=5750n
let errs = vector(4)
let errs[0] = abs(m8_down)
let errs[1] = abs(c8_down)
let errs[2] = abs(m8_up - 1)
let errs[3] = abs(c8_up - 1)
let settle_err_lsb = vecmax(errs) / (vref_v / 1024)
echo "settle_err_lsb = $&settle_err_lsb"
.endc
.end
