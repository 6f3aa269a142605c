* DC servo range with 12 uA of DC photocurrent

.include core_fixture.sp

* 12 uA of photodiode DC
.param photo_dc=12u photo_ac=0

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
