orgel-split dac_mismatch: plate weights of the array, one plate stepped at a time
.include $ROOT/spice/cdac_array.spice
.param vstep = 1
.param tgap = 10n

* PLATE STEPS
* Each plate steps by vstep in turn while the others stay at 0 V: TOP moves by C_plate / C_TOP.
Vm8 m8 0 PWL(0 0 {1*tgap} 0 {1*tgap+0.1n} {vstep})
Vm7 m7 0 PWL(0 0 {2*tgap} 0 {2*tgap+0.1n} {vstep})
Vm6 m6 0 PWL(0 0 {3*tgap} 0 {3*tgap+0.1n} {vstep})
Vm5 m5 0 PWL(0 0 {4*tgap} 0 {4*tgap+0.1n} {vstep})
Vm4 m4 0 PWL(0 0 {5*tgap} 0 {5*tgap+0.1n} {vstep})
Vm3 m3 0 PWL(0 0 {6*tgap} 0 {6*tgap+0.1n} {vstep})
Vm2 m2 0 PWL(0 0 {7*tgap} 0 {7*tgap+0.1n} {vstep})
Vm1 m1 0 PWL(0 0 {8*tgap} 0 {8*tgap+0.1n} {vstep})
Vm0 m0 0 PWL(0 0 {9*tgap} 0 {9*tgap+0.1n} {vstep})
Vmd md 0 PWL(0 0 {10*tgap} 0 {10*tgap+0.1n} {vstep})
Vc8 c8 0 PWL(0 0 {11*tgap} 0 {11*tgap+0.1n} {vstep})
Vc7 c7 0 PWL(0 0 {12*tgap} 0 {12*tgap+0.1n} {vstep})
Vc6 c6 0 PWL(0 0 {13*tgap} 0 {13*tgap+0.1n} {vstep})
Vc5 c5 0 PWL(0 0 {14*tgap} 0 {14*tgap+0.1n} {vstep})
Vc4 c4 0 PWL(0 0 {15*tgap} 0 {15*tgap+0.1n} {vstep})
Vc3 c3 0 PWL(0 0 {16*tgap} 0 {16*tgap+0.1n} {vstep})
Vc2 c2 0 PWL(0 0 {17*tgap} 0 {17*tgap+0.1n} {vstep})
Vc1 c1 0 PWL(0 0 {18*tgap} 0 {18*tgap+0.1n} {vstep})
Vc0 c0 0 PWL(0 0 {19*tgap} 0 {19*tgap+0.1n} {vstep})
Vcd cd 0 PWL(0 0 {20*tgap} 0 {20*tgap+0.1n} {vstep})

* ARRAY
* TOP floats as in the converter; 100 Gohm only gives the operating point a path.
XA top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array
Rtop top 0 100G

.options klu
.control
save v(top)
tran 0.1n 215n
let names = 0
foreach plate m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd
  let index = names + 1
  let tb = index*10n - 3n
  let ta = index*10n + 7n
  meas tran before find v(top) at=$&tb
  meas tran after find v(top) at=$&ta
  let step_nv = (after - before) * 1e9
  echo "step_$plate = $&step_nv"
  let names = names + 1
end
.endc
.end
