* DC servo loop gain through sense_p/sense_n, and the closed-loop high-pass corner at 10 uA and 0 uA of DC

.include core_fixture.sp

* 10 uA of photodiode DC, AC input in run 2
.param run=1 photo_dc=10u photo_ac={run==2 ? 1 : 0}

* The sense inputs are gates, so a series voltage source breaks the loop exactly.
vs_p tia_p sense_p dc 0 ac {run==1 ? 0.5 : 0}
vs_n tia_n sense_n dc 0 ac {run==1 ? -0.5 : 0}

xdut vdd 0 in_p in_n tia_p tia_n tia_p tia_n sense_p sense_n vcm ib_tia ib_servo gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core

.control
save tia_p tia_n sense_p sense_n

* 10 uA of DC
ac dec 40 0.01 10k
let tl = -(v(tia_p) - v(tia_n))/(v(sense_p) - v(sense_n))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
alterparam run=2
reset
ac dec 40 0.01 10k
let z_db = db(v(tia_p) - v(tia_n))
let z_ref = z_db[length(z_db) - 41]

* a loop that never crosses unity keeps a failing margin
let fc = 0
let pm = -180
meas ac fc when ac1.tl_db=0 fall=1 > /dev/null
if fc > 0
  meas ac loop_ph find ac1.tl_ph at=fc > /dev/null
  let pm = 180 + loop_ph
end
let corner = 1e6
let z_corner = z_ref - 3
meas ac corner when z_db=z_corner rise=1 > /dev/null
set corner_10 = "$&corner"
set pm_10 = "$&pm"

* 0 uA, where the steering pair is balanced and its gain is highest
alterparam photo_dc=0
alterparam run=1
reset
ac dec 40 0.01 10k
let tl = -(v(tia_p) - v(tia_n))/(v(sense_p) - v(sense_n))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
alterparam run=2
reset
ac dec 40 0.01 10k
let z_db = db(v(tia_p) - v(tia_n))
let z_ref = z_db[length(z_db) - 41]

let fc = 0
let pm = -180
meas ac fc when ac3.tl_db=0 fall=1 > /dev/null
if fc > 0
  meas ac loop_ph find ac3.tl_ph at=fc > /dev/null
  let pm = 180 + loop_ph
end
let corner = 1e6
let z_corner = z_ref - 3
meas ac corner when z_db=z_corner rise=1 > /dev/null

* the rows take the higher corner and the lower margin
let corner_0ua = corner
let corner_10ua = $corner_10
let pm_0ua = pm
let pm_10ua = $pm_10
let corner_hz = (corner_0ua + corner_10ua + abs(corner_0ua - corner_10ua))/2
let pm_deg = (pm_0ua + pm_10ua - abs(pm_0ua - pm_10ua))/2
echo "corner_hz = $&corner_hz"
echo "pm_deg = $&pm_deg"
echo "corner_0ua_hz = $&corner_0ua"
echo "corner_10ua_hz = $&corner_10ua"
echo "pm_0ua_deg = $&pm_0ua"
echo "pm_10ua_deg = $&pm_10ua"
.endc
.end
