orgel-split hold_cap: capacitance of VH and TOP in hold, as loaded in the converter
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/cdac_array.spice
.include $ROOT/spice/cdac_drv.spice
.include $ROOT/spice/comparator.spice

* SUPPLY, REFERENCE AND VCM
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VCM vcm 0 0.8

* HOLD: reset open, sampler off, drivers on, main plates at VSS and copy plates at VREF
VIN vin 0 {vref/2}
VENI eni 0 {vdd}
VENB enb 0 0
VTPR tpr 0 0
VSMP smp 0 0
VDEN den 0 {vdd}
VDC dc 0 {vdd}

XS vin m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd smp eni gn gp vdd 0 sampler
XA top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array
XD 0 0 0 0 0 0 0 0 0 dc dc dc dc dc dc dc dc dc den tpr eni enb gn gp
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv
XC vh top 0 eni out outb vdd 0 comparator
Cout out 0 5f
Coutb outb 0 5f

* PROBES: 1 A at 1 MHz into one node at a time
IVH 0 vh 0 ac 0
ITOP 0 top 0 ac 0

.control
set num_threads=1
alter ivh acmag = 1
ac lin 1 1meg 1meg
let c_hold_ff = 1e15 / (2 * pi * 1e6 * mag(v(vh)))
echo "c_hold_ff = $&c_hold_ff"
alter ivh acmag = 0
alter itop acmag = 1
ac lin 1 1meg 1meg
let c_top_loaded_ff = 1e15 / (2 * pi * 1e6 * mag(v(top)))
echo "c_top_loaded_ff = $&c_top_loaded_ff"
.endc
.end
