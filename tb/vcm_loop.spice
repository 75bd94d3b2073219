vcm_loop: FVF loop gain at the shunt gate, reset switches on and off
.include $ROOT/spice/vcm_gen.spice

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* GENERATOR, LOOP BROKEN AT THE SHUNT GATE
xg en vcm xa xb vdd 0 vcm_gen_core
* series injection (Middlebrook)
vz xb xa dc 0 ac 0
* shunt injection
iz 0 xa dc 0 ac 0

* RESET LOAD
vtpr tp 0 {vdd}
rtpr tp tg 1k
* reset switch to the DAC top plate
xst top tg vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset switch to the hold capacitor
xsh vh tg vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.8 pF DAC top plate
xct top 0 sky130_fd_pr__cap_mim_m3_1 w=37.27 l=37.27
* 3 pF hold capacitor
xch vh 0 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

.control
set num_threads=1
save xa xb vz#branch
* switches on
alter vz acmag=1
alter iz acmag=0
ac dec 40 10 1e9
let tv = -v(xa)/v(xb)
alter vz acmag=0
alter iz acmag=1
ac dec 40 10 1e9
let il = -i(vz)
let ti = (1 - il)/il
let t = ({ac1.tv}*ti - 1)/({ac1.tv} + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ugf_on when tmag=1 fall=1
meas ac ph_on find tph at=$&ugf_on
let pm_on_deg = 180 + ph_on
* switches off
alter vtpr dc=0
alter vz acmag=1
alter iz acmag=0
ac dec 40 10 1e9
let tv = -v(xa)/v(xb)
alter vz acmag=0
alter iz acmag=1
ac dec 40 10 1e9
let il = -i(vz)
let ti = (1 - il)/il
let t = ({ac3.tv}*ti - 1)/({ac3.tv} + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac ugf_off when tmag=1 fall=1
meas ac ph_off find tph at=$&ugf_off
let pm_off_deg = 180 + ph_off
let pm_on_deg = ac2.pm_on_deg
let pm_deg = pm_on_deg
if pm_off_deg < pm_deg
  let pm_deg = pm_off_deg
end
let ugf_on_khz = ac2.ugf_on/1e3
let ugf_off_khz = ugf_off/1e3
let dc_gain_db = db(ac4.tmag[0])
echo "pm_on_deg = $&pm_on_deg"
echo "pm_off_deg = $&pm_off_deg"
echo "ugf_on_khz = $&ugf_on_khz"
echo "ugf_off_khz = $&ugf_off_khz"
echo "loop_dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
