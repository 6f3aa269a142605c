* TIA differential and common-mode loop gain, Tian injection between tia and fb

.include core_fixture.sp

* 10 uA of photodiode DC
.param run=1 photo_dc=10u photo_ac=0

* probe: voltage runs 1 and 3, current runs 2 and 4, differential runs 1 and 2
vi_p tia_p fb_p dc 0 ac {run==1 ? 1 : (run==3 ? 1 : 0)}
vi_n tia_n fb_n dc 0 ac {run==1 ? -1 : (run==3 ? 1 : 0)}
ii_p 0 tia_p dc 0 ac {run==2 ? 1 : (run==4 ? 1 : 0)}
ii_n 0 tia_n dc 0 ac {run==2 ? -1 : (run==4 ? 1 : 0)}

xdut vdd 0 in_p in_n tia_p tia_n fb_p fb_n tia_p tia_n vcm ib_tia ib_servo gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core

.control
save tia_p tia_n vi_p#branch vi_n#branch
ac dec 40 10 100meg
let vd1 = (v(tia_p) - v(tia_n))/2
let id1 = (i(vi_p) - i(vi_n))/2
alterparam run=2
reset
ac dec 40 10 100meg
let vd2 = (v(tia_p) - v(tia_n))/2
let id2 = (i(vi_p) - i(vi_n))/2
alterparam run=3
reset
ac dec 40 10 100meg
let vc1 = (v(tia_p) + v(tia_n))/2
let ic1 = (i(vi_p) + i(vi_n))/2
alterparam run=4
reset
ac dec 40 10 100meg
let vc2 = (v(tia_p) + v(tia_n))/2
let ic2 = (i(vi_p) + i(vi_n))/2

* Tian's formula, positive at low frequency for negative feedback
let tdm = -1/(1 - 1/(2*(ac1.id1*ac2.vd2 - ac1.vd1*ac2.id2) + ac1.vd1 + ac2.id2))
let tcm = -1/(1 - 1/(2*(ac3.ic1*vc2 - ac3.vc1*ic2) + ac3.vc1 + ic2))
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let tdm_ph = 180/pi*cph(tdm)
let tcm_ph = 180/pi*cph(tcm)

* a loop that never crosses unity keeps a failing margin
let dm_fc = 0
let cm_fc = 0
let pm = -180
let cm_pm = -180
meas ac dm_fc when tdm_db=0 fall=1 > /dev/null
meas ac cm_fc when tcm_db=0 fall=1 > /dev/null
if dm_fc > 0
  meas ac dm_ph find tdm_ph at=dm_fc > /dev/null
  let pm = 180 + dm_ph
end
if cm_fc > 0
  meas ac cm_ph find tcm_ph at=cm_fc > /dev/null
  let cm_pm = 180 + cm_ph
end
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
echo "dm_fc_hz = $&dm_fc"
echo "cm_fc_hz = $&cm_fc"
.endc
.end
