* bias start-up from a 10 us supply ramp

* The op uses the dc value and the transient starts from the ramp at 0 V.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 vcm ib_tia ib_servo ib_lpf ib_cmp bias

* receiving diodes
vsense ib_tia dtia 0
xdtia dtia dtia 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdservo ib_servo ib_servo 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdlpf ib_lpf ib_lpf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vsense)

* conducting reference
op
let iop = i(vsense)
set iref = "$&iop"

tran 20n 60u
let iop = $iref
let i_ua = iop * 1e6
let iout = i(vsense)

* last time outside the 2% band
let outside = abs(iout - iop) gt 0.02 * iop
let tlast = vecmax(time * outside)
let t_us = tlast * 1e6
if (i_ua lt 2.5) or (i_ua gt 10) or (tlast gt 59u)
  let t_us = 1000
end

print i_ua
print t_us
.endc
