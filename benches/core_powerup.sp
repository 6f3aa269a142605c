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
let e_in = abs((v(in_p) + v(in_n))/2 - v(vcm))/0.05
let e_io = (e_out + e_in + abs(e_out - e_in))/2
let err = (e_dm + e_io + abs(e_dm - e_io))/2

* never settled within the run: report the run length
let t_settle = 1e6*$tstop
if err[last] < 1
  meas tran t_last when err=1 cross=last > /dev/null
  let t_settle = 1e6*t_last
end
echo "t_settle_us = $&t_settle"
.endc
.end
