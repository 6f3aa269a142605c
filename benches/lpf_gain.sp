Filter DC gain, unit gain, f0 and offset DAC step

.include ../spice/bias.spice

* supply and bias
* The filter and each unit under test take ib_lpf from a bias block of their own.
vdd vdd 0 {vdd}
xref vdd 0 vcm ref_tia ref_servo ib ref_cmp bias
xref_a vdd 0 vcm_a a_tia a_servo ib_a a_cmp bias

* input through the mixer's switch resistance
vdiff dp dm dc 0 ac 1
rdm dm 0 1
ein_p src_p vcm dp dm 0.5
ein_n src_n vcm dp dm -0.5
rsw_p src_p in_p 10k
rsw_n src_n in_n 10k

* DAC code 16, half step off
.param code0=0 code4=1 half=0
vd0 d0 0 {code0*vdd}
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 {code4*vdd}
vdh dh 0 {half*vdd}
rd0 d0 dac0 1k
rd1 d1 dac1 1k
rd2 d2 dac2 1k
rd3 d3 dac3 1k
rd4 d4 dac4 1k
rdh dh dac_half 1k

xdut vdd 0 in_p in_n out_p out_n mid_p mid_n mid_p mid_n out_p out_n vcm ib dac0 dac1 dac2 dac3 dac4 dac_half lpf

* comparator input
cload_p out_p 0 0.5p
cload_n out_n 0 0.5p

* one unit held at its DC point by 1e21 H, driven through 1 F for the unit gain
xbias_a vdd 0 ib_a vbp_a vbnc_a vbpc_a lpf_bias
va_in ga 0 dc 0 ac 1
ca_p ga ua_p 1
ca_n 0 ua_n 1
la_p ua_p oa_n 1e21
la_n ua_n oa_p 1e21
xunit vdd 0 ua_p ua_n oa_p oa_n vcm oa_p oa_n ta_p ta_n ib_a vbp_a vbnc_a vbpc_a lpf_ota
ca_op oa_p 0 45p
ca_on oa_n 0 45p

* the small unit of the second integrator and damping, held the same way
xref_b vdd 0 vcm_b b_tia b_servo ib_b b_cmp bias
xbias_b vdd 0 ib_b vbp_b vbnc_b vbpc_b lpf_bias
cb_p ga ub_p 1
cb_n 0 ub_n 1
lb_p ub_p ob_n 1e21
lb_n ub_n ob_p 1e21
xunit_small vdd 0 ub_p ub_n ob_p ob_n vcm ob_p ob_n tb_p tb_n ib_b vbp_b vbnc_b vbpc_b lpf_ota_small
cb_op ob_p 0 45p
cb_on ob_n 0 45p

.control
save out_p out_n oa_p oa_n ob_p ob_n

op
let vout = v(out_p) - v(out_n)
set v16 = "$&vout"
alterparam half=1
reset
op
let vout = v(out_p) - v(out_n)
set vhalf = "$&vout"
alterparam half=0
alterparam code0=1
reset
op
let vout = v(out_p) - v(out_n)
set v17 = "$&vout"
alterparam code0=0
reset
let lsb = 1000 * ($v16 - $v17)
let hstep = 1000 * ($vhalf - $v16)
echo "lsb_mv = $&lsb"
echo "half_mv = $&hstep"

dc vdiff -0.1 0.1 0.1
let vo = v(out_p) - v(out_n)
let gain = (vo[2] - vo[0]) / 0.2
echo "dc_gain = $&gain"

ac dec 20 1e-6 1e-5
let a = mag(v(oa_p) - v(oa_n))
let unita = a[0]
echo "unit_gain_a = $&unita"
let b = mag(v(ob_p) - v(ob_n))
let unitb = b[0]
echo "unit_gain_a_small = $&unitb"

ac dec 50 1 300
let ph = 180 / pi * cph(v(out_p) - v(out_n))
* f0 is where the phase passes -90 degrees
let k = 1
let f0 = 0
while k < length(ph)
  if f0 = 0
    if ph[k] < -90
      let w = (ph[k-1] + 90) / (ph[k-1] - ph[k])
      let f0 = real(frequency[k-1]) + w * (real(frequency[k]) - real(frequency[k-1]))
    end
  end
  let k = k + 1
end
echo "f0_hz = $&f0"
.endc
.end
