* DC servo range with 12 uA of DC photocurrent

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

* photodiode, 12 uA DC
ipd in_n pd 12u
cpd in_n pd 20p
rpd in_n pd 100meg
rser pd in_p 50

* mixer and filter input
cl_p tia_p 0 2p
cl_n tia_n 0 2p

xdut vdd 0 in_p in_n tia_p tia_n tia_p tia_n tia_p tia_n vcm ib_tia ib_servo gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core

.control
op
let tia_dc = 1000*(v(tia_p) - v(tia_n))

* The output cascodes need 0.1 V each to stay saturated in weak inversion.
let top_p = v(xdut.xservo.pk_p) - v(xdut.xservo.int_p) - 0.1
let top_n = v(xdut.xservo.pk_n) - v(xdut.xservo.int_n) - 0.1
let bottom_p = v(xdut.xservo.int_p) - v(xdut.xservo.nk_n) - 0.1
let bottom_n = v(xdut.xservo.int_n) - v(xdut.xservo.nk_p) - 0.1
let top = 1000*(top_p + top_n - abs(top_p - top_n))/2
let bottom = 1000*(bottom_p + bottom_n - abs(bottom_p - bottom_n))/2
let int_p = v(xdut.xservo.int_p)
let int_n = v(xdut.xservo.int_n)
let tail = 1000*v(xdut.xservo.stail)
let tail_top = 1000*(v(xdut.xservo.stail) - v(xdut.xservo.tail_s) - @m.xdut.xservo.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
echo "tia_dc_mv = $&tia_dc"
echo "int_top_headroom_mv = $&top"
echo "int_bottom_headroom_mv = $&bottom"
echo "int_p_v = $&int_p"
echo "int_n_v = $&int_n"
echo "pair_tail_mv = $&tail"
echo "tail_headroom_mv = $&tail_top"
.endc
.end
