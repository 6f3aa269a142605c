* DC servo loop gain through sense_p/sense_n, and the closed-loop high-pass corner

.param run=1

* supplies and bias
vdd vdd 0 {vdd}
ibt vdd ib_tia 5u
ibs vdd ib_servo 5u
vcm0 vcm_src 0 {vdd/2}
rcm vcm_src vcm 100k

* gain code 14
vg0 g0 0 0
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
vg3 g3 0 {vdd}
vg4 g4 0 0
rg0 g0 gain_trim0 1k
rg1 g1 gain_trim1 1k
rg2 g2 gain_trim2 1k
rg3 g3 gain_trim3 1k
rg4 g4 gain_trim4 1k

* photodiode, 10 uA DC, AC in run 2
ipd in_n pd dc 10u ac {run==2 ? 1 : 0}
cpd in_n pd 20p
rpd in_n pd 100meg
rser pd in_p 50

* The sense inputs are gates, so a series voltage source breaks the loop exactly.
vs_p tia_p sense_p dc 0 ac {run==1 ? 0.5 : 0}
vs_n tia_n sense_n dc 0 ac {run==1 ? -0.5 : 0}

* mixer and filter input
cl_p tia_p 0 2p
cl_n tia_n 0 2p

xdut vdd 0 in_p in_n tia_p tia_n tia_p tia_n sense_p sense_n vcm ib_tia ib_servo gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core

.control
save tia_p tia_n sense_p sense_n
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
echo "corner_hz = $&corner"
echo "pm_deg = $&pm"
.endc
.end
