sampler tau(VIN): lag of the plate charge through the bench's 500 ohm
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/cdac_array.spice
.include $ROOT/spice/cdac_drv.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10
VCM vcms 0 0.8
RCM vcms vcm 1k
CCM vcm 0 10p

* CONTROLS: tracking, TOP and VH at VCM, drivers off
VENI eni 0 {vdd}
VENB enb 0 0
VSMP smp 0 {vdd}
VTPR tpr 0 {vdd}
VDEN den 0 0

* INPUT: level, settle 380 ns, 5 mV step, every 600 ns
VIN vs 0 PWL(0 0 400n 0 400.1n 0.005 600n 0.005 620n 0.25 1000n 0.25
+ 1000.1n 0.255 1200n 0.255 1220n 0.5 1600n 0.5 1600.1n 0.505
+ 1800n 0.505 1820n 0.75 2200n 0.75 2200.1n 0.755 2400n 0.755
+ 2420n 1 2800n 1 2800.1n 1.005 3000n 1.005 3020n 1.25 3400n 1.25
+ 3400.1n 1.255 3600n 1.255 3620n 1.495 4000n 1.495 4000.1n 1.5
+ 4200n 1.5)
RIN vs vin 500

* DEVICE UNDER TEST
XS vin m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd smp eni gn gp vdd 0 sampler
XA top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array
XD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 den tpr eni enb gn gp
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv
* comparator inputs
CTOP top 0 20f
CVH vh 0 20f

.control
set num_threads=1
save v(vs) v(vin)
tran 0.1n 4.2u 0 0.5n
* tau = mean delay of the input current after each step, less the settled current that flows
* before it (leakage into the plates, which would bias the delay by I T^2 / 2q)
let iin = (v(vs) - v(vin)) / 500
let taus = vector(7)
let k = 0
while k < 7
  let ts = 400n + k * 600n
  let wpre = (time ge (ts - 50n)) * (time lt (ts - 1n))
  let ipre = mean(iin * wpre) / mean(wpre)
  let w = (time ge ts) * (time lt (ts + 200n))
  let q = integ((iin - ipre) * w)
  let qt = integ((time - ts) * (iin - ipre) * w)
  let taus[k] = qt[length(qt) - 1] / q[length(q) - 1]
  let tns = taus[k] * 1e9
  echo "tau_$&k = $&tns ns"
  let k = k + 1
end
let tau_var_ns = (vecmax(taus) - vecmin(taus)) * 1e9
let tau_max_ns = vecmax(taus) * 1e9
echo "tau_max_ns = $&tau_max_ns"
echo "tau_var_ns = $&tau_var_ns"
.endc
.end
