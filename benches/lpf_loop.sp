Filter unit common-mode loop, broken at the CMFB sense of each node

.include ../spice/bias.spice

* supply and bias
* Each filter bias input takes ib_lpf from a bias block of its own, as the receiver's filter does.
vdd vdd 0 {vdd}
xref vdd 0 vcm ref_tia ref_servo ib ref_cmp bias
xbias vdd 0 ib vbp vbnc vbpc lpf_bias

* the filter built from its units, input at vcm through the mixer's switches
rsw_p vcm in_p 10k
rsw_n vcm in_n 10k
xin_a vdd 0 in_p in_n mid_p mid_n vcm s1_p s1_n ina_p ina_n ib vbp vbnc vbpc lpf_ota
xin_b vdd 0 in_p in_n mid_p mid_n vcm s1_p s1_n inb_p inb_n ib vbp vbnc vbpc lpf_ota
xfb vdd 0 out_n out_p mid_p mid_n vcm s1_p s1_n fb_p fb_n ib vbp vbnc vbpc lpf_ota
xint vdd 0 mid_p mid_n out_p out_n vcm s2_p s2_n int_p int_n ib vbp vbnc vbpc lpf_ota_small
xdamp vdd 0 out_n out_p out_p out_n vcm s2_p s2_n damp_p damp_n ib vbp vbnc vbpc lpf_ota_small
xc1_0 mid_p mid_n sky130_fd_pr__cap_mim_m3_1 w=122 l=122
xc1_1 mid_n mid_p sky130_fd_pr__cap_mim_m3_1 w=122 l=122
xc1_2 mid_p mid_n sky130_fd_pr__cap_mim_m3_1 w=122 l=122
xc1_3 mid_n mid_p sky130_fd_pr__cap_mim_m3_1 w=122 l=122
xc2_0 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=122 l=122
xc2_1 out_n out_p sky130_fd_pr__cap_mim_m3_1 w=122 l=122

* wire and plate loads as in the filter, and the comparator input
cw_mid_p mid_p 0 260f
cw_mid_n mid_n 0 260f
cw_out_p out_p 0 160f
cw_out_n out_n 0 160f
cload_p out_p 0 0.5p
cload_n out_n 0 0.5p

* the filter cell itself at code 16, which also brings lpf_ota and lpf_bias into the netlist
xref_dut vdd 0 vcm_dut dut_tia dut_servo ib_dut dut_cmp bias
vcode_hi code_hi 0 {vdd}
rcode4 code_hi dac4 1k
rcode_lo 0 dac_lo 1k
xdut vdd 0 vcm vcm dut_p dut_n vcm ib_dut dac_lo dac_lo dac_lo dac_lo dac4 dac_lo lpf
cload_dut_p dut_p 0 0.5p
cload_dut_n dut_n 0 0.5p

* common-mode probes, one for the three units on mid and one for the two on out
vprobe1_p s1_p mid_p dc 0 ac 1
vprobe1_n s1_n mid_n dc 0 ac 1
vprobe2_p s2_p out_p dc 0 ac 0
vprobe2_n s2_n out_n dc 0 ac 0

.control
save mid_p mid_n s1_p s1_n out_p out_n s2_p s2_n

ac dec 20 1 100meg
let loop = -(v(mid_p) + v(mid_n)) / (v(s1_p) + v(s1_n))
let gain = mag(loop)
let phase = 180 / pi * cph(loop)
* the first crossing of unity, interpolated on a log frequency scale
let k = 1
let fc = 0
let pm = 0
while k < length(gain)
  if fc = 0
    if gain[k] < 1
      let w = (ln(gain[k-1])) / (ln(gain[k-1]) - ln(gain[k]))
      let fc = exp(ln(real(frequency[k-1])) + w * (ln(real(frequency[k])) - ln(real(frequency[k-1]))))
      let pm = 180 + phase[k-1] + w * (phase[k] - phase[k-1])
    end
  end
  let k = k + 1
end
echo "cm_fc_hz = $&fc"
echo "cm_pm_deg = $&pm"

alter vprobe1_p acmag = 0
alter vprobe1_n acmag = 0
alter vprobe2_p acmag = 1
alter vprobe2_n acmag = 1
ac dec 20 1 100meg
let loop = -(v(out_p) + v(out_n)) / (v(s2_p) + v(s2_n))
let gain = mag(loop)
let phase = 180 / pi * cph(loop)
* the first crossing of unity, interpolated on a log frequency scale
let k = 1
let fc = 0
let pm = 0
while k < length(gain)
  if fc = 0
    if gain[k] < 1
      let w = (ln(gain[k-1])) / (ln(gain[k-1]) - ln(gain[k]))
      let fc = exp(ln(real(frequency[k-1])) + w * (ln(real(frequency[k])) - ln(real(frequency[k-1]))))
      let pm = 180 + phase[k-1] + w * (phase[k] - phase[k-1])
    end
  end
  let k = k + 1
end
echo "cm_fc_hz = $&fc"
echo "cm_pm_deg = $&pm"
.endc
.end
