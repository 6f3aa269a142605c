* Core power-up with 10 uA of DC photocurrent, supply and bias ramped in 10 us

* supplies and bias ramp together
vdd vdd 0 pwl(0 0 10u {vdd})
ibt vdd ib_tia pwl(0 0 10u 5u)
ibs vdd ib_servo pwl(0 0 10u 5u)
vcm0 vcm_src 0 pwl(0 0 10u {vdd/2})
rcm vcm_src vcm 100k

* gain code 14, high bits follow the supply
vg0 g0 0 0
vg1 g1 0 pwl(0 0 10u {vdd})
vg2 g2 0 pwl(0 0 10u {vdd})
vg3 g3 0 pwl(0 0 10u {vdd})
vg4 g4 0 0
rg0 g0 gain_trim0 1k
rg1 g1 gain_trim1 1k
rg2 g2 gain_trim2 1k
rg3 g3 gain_trim3 1k
rg4 g4 gain_trim4 1k

* photodiode, 10 uA DC from the start
ipd in_n pd 10u
cpd in_n pd 20p
rpd in_n pd 100meg
rser pd in_p 50

* mixer and filter input
cl_p tia_p 0 2p
cl_n tia_n 0 2p

xdut vdd 0 in_p in_n tia_p tia_n tia_p tia_n tia_p tia_n vcm ib_tia ib_servo gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core

.control
set tstop = 1
save tia_p tia_n in_p in_n vcm_src
tran 10u $tstop 0 2m
let vd = v(tia_p) - v(tia_n)
let last = length(vd) - 1
let vd_end = vd[last]
let e_dm = abs(vd - vd_end)/0.02
let e_out = abs((v(tia_p) + v(tia_n))/2 - v(vcm_src))/0.05
let e_in = abs((v(in_p) + v(in_n))/2 - v(vcm_src))/0.05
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
