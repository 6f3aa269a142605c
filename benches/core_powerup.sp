* Core power-up with 10 uA of DC photocurrent, supply ramped in 10 us

* The transient takes the fixture's supply ramp, and the bias block starts on its own.
* The photodiode source has no transient function, so its 10 uA flows from the start.
.include core_fixture.sp
.param photo_dc=10u photo_ac=0

xdut vdd 0 in_p in_n tia_p tia_n tia_p tia_n tia_p tia_n vcm ib_tia ib_servo gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core

.control
set tstop = 1
save tia_p tia_n in_p in_n vcm
tran 10u $tstop 0 2m
let vd = v(tia_p) - v(tia_n)
let last = length(vd) - 1
let vd_end = vd[last]
let e_dm = abs(vd - vd_end)/0.02
let e_out = abs((v(tia_p) + v(tia_n))/2 - v(vcm))/0.05
* The servo's sources lift the inputs about 0.1 V above vcm by design, so the input common mode is
* judged against its own final value, and that value must lie within 0.2 V of vcm.
let cm_in = (v(in_p) + v(in_n))/2
let cm_in_end = cm_in[last]
let vcm_end = v(vcm)[last]
let in_lift = cm_in_end - vcm_end
let e_in = abs(cm_in - cm_in_end)/0.02
let e_io = (e_out + e_in + abs(e_out - e_in))/2
let err = (e_dm + e_io + abs(e_dm - e_io))/2

* never settled within the run: report the run length
let t_settle = 1e6*$tstop
let in_lift_abs = abs(in_lift)
let err_end = err[last]
if err_end < 1
  if in_lift_abs < 0.2
    meas tran t_last when err=1 cross=last > /dev/null
    let t_settle = 1e6*t_last
  end
end
let in_lift_mv = 1e3*in_lift
echo "in_lift_mv = $&in_lift_mv"
echo "t_settle_us = $&t_settle"
.endc
.end
