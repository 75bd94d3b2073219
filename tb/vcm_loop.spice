vcm_loop: Vcm buffer loop gain at the shunt gate, loaded by the converter's reset path
.include $ROOT/spice/pwr_switch.spice
.include $ROOT/spice/vcm_gen.spice
.include $ROOT/spice/cdac_drv.spice
.include $ROOT/spice/cdac_array.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/comparator.spice

* SUPPLY, REFERENCE, ENABLE
vdd vdd 0 {vdd}
vref vref 0 {vref}
ven en 0 {vdd}
xpwr en vdd vdds eni enb rgood 0 pwr_switch

* GENERATOR, LOOP BROKEN AT THE SHUNT GATE
xg eni vcm xa xb vdd 0 vcm_gen_core
* series injection (Middlebrook)
vz xb xa dc 0 ac 0
* shunt injection
iz 0 xa dc 0 ac 0
* DC kick: 0.5 uA into VCM raises the shunt's current, and 1 uA out of it leaves the shunt
* about 0.1 uA at the slow corners, close to cut-off.
ikick 0 vcm dc 0

* CONVERTER LOAD
* Sampling (reset switches and sampler on) or converting (both off, plates on the drivers).
vtpr tp 0 {vdd}
rtpr tp tpr 1k
rsmp tp smp 1k
vden dn 0 0
rden dn den 1k
vin vin_src 0 {vref/2}
rin vin_src vin 500
xdrv 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd den tpr eni enb gn gp
+ m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd top vh vcm vref vdd 0 cdac_drv
xarr top m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd 0 cdac_array
xsmp vin m8 m7 m6 m5 m4 m3 m2 m1 m0 md c8 c7 c6 c5 c4 c3 c2 c1 c0 cd smp eni gn gp vdd 0 sampler
xcmp vh top 0 eni out outb vdd 0 comparator

.control
set num_threads=1
save xa xb vz#branch vdd
op
let supply = v(vdd)
set pm_worst = 180
set missed = 0
set supply_plot = $curplot
* STATES: load by kick
* load 1 is sampling (reset switches and sampler on), 0 converting (both off, drivers on)
foreach sampling 1 0
  if $sampling = 0
    alter vtpr dc=0
    alter vden dc={$supply_plot}.supply
  end
  foreach kick 0 0.5u -1u
    alter ikick dc=$kick
    alter vz acmag=1
    alter iz acmag=0
    ac dec 40 100 1e9
    let tv = -v(xa)/v(xb)
    set voltage_plot = $curplot
    alter vz acmag=0
    alter iz acmag=1
    ac dec 40 100 1e9
    let il = -i(vz)
    let ti = (1 - il)/il
    let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
    let tmag = abs(t)
    let tph = 180/pi*cph(t)
    let gain_db = db(tmag[0])
    * A state whose gain never crosses 1 has no margin to read: it is counted and the
    * figure is left out, so the row fails. ugf is set first because a failed .meas keeps it.
    let ugf = 0
    meas ac ugf when tmag=1 fall=1
    if ugf > 0
      meas ac ph find tph at=$&ugf
      let pm = 180 + ph
      let ugf_khz = ugf/1e3
      echo "sampling $sampling, kick $kick A: $&pm deg at $&ugf_khz kHz, dc loop gain $&gain_db dB"
      if pm < $pm_worst
        set pm_worst = $&pm
      end
    else
      echo "sampling $sampling, kick $kick A: no unity crossing, dc loop gain $&gain_db dB"
      let missed = $missed + 1
      set missed = $&missed
    end
  end
end
if $missed = 0
  echo "pm_deg = $pm_worst"
else
  echo "states without a unity crossing: $missed"
end
.endc
.end
