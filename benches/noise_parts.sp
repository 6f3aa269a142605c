* Core input-referred current noise at 1 kHz and 100 Hz by contributor, on the core schematic

.include core_fixture.sp

* 10 uA of photodiode DC, AC input for the noise
.param photo_dc=10u photo_ac=1

xdut vdd 0 in_p in_n tia_p tia_n tia_p tia_n tia_p tia_n vcm ib_tia ib_servo gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core

.control
set sqrnoise
* two points, 100 Hz and 1 kHz
noise v(tia_p,tia_n) ipd lin 2 100 1k 1
setplot noise1
let to_input = inoise_spectrum/onoise_spectrum

* feedback resistors
let rf2 = 0
foreach dev xrb_p.rbody xrb_p.rhead xrb_n.rbody xrb_n.rhead xrs0_p.rbody xrs0_p.rhead xrs1_p.rbody xrs1_p.rhead xrs2_p.rbody xrs2_p.rhead xrs3_p.rbody xrs3_p.rhead xrs4_p.rbody xrs4_p.rhead xrs0_n.rbody xrs0_n.rhead xrs1_n.rbody xrs1_n.rhead xrs2_n.rbody xrs2_n.rhead xrs3_n.rbody xrs3_n.rhead xrs4_n.rbody xrs4_n.rhead
  let rf2 = rf2 + onoise_r.xdut.xtia.$dev
end

* servo sources, steering pair and their bias
let src2 = 0
foreach dev xmps_p.msky130_fd_pr__pfet_01v8_lvt xmps_n.msky130_fd_pr__pfet_01v8_lvt xmst_p.msky130_fd_pr__nfet_01v8_lvt xmst_n.msky130_fd_pr__nfet_01v8_lvt xmtail.msky130_fd_pr__nfet_01v8 xmpd.msky130_fd_pr__pfet_01v8_lvt xmleg.msky130_fd_pr__nfet_01v8 xmb.msky130_fd_pr__nfet_01v8
  let src2 = src2 + onoise.m.xdut.xservo.$dev
end
foreach dev xrps_p.rbody xrps_p.rhead xrps_n.rbody xrps_n.rhead xrst_p.rbody xrst_p.rhead xrst_n.rbody xrst_n.rhead xrpd.rbody xrpd.rhead xrleg.rbody xrleg.rhead xrb.rbody xrb.rhead
  let src2 = src2 + onoise_r.xdut.xservo.$dev
end
foreach dev xrtail1.rbody xrtail1.rhead xrtail2.rbody xrtail2.rhead xrtail3.rbody xrtail3.rhead xrtail4.rbody xrtail4.rhead xrtail5.rbody xrtail5.rhead xrtail6.rbody xrtail6.rhead xrtail7.rbody xrtail7.rhead xrtail8.rbody xrtail8.rhead
  let src2 = src2 + onoise_r.xdut.xservo.$dev
end

* servo integrator, with its output branches of about 100 pA on their own as well
let branch2 = 0
foreach dev xmno_p.msky130_fd_pr__nfet_01v8 xmnk_p.msky130_fd_pr__nfet_01v8 xmno_n.msky130_fd_pr__nfet_01v8 xmnk_n.msky130_fd_pr__nfet_01v8 xmcm_p.msky130_fd_pr__pfet_01v8_lvt xmpk_p.msky130_fd_pr__pfet_01v8_lvt xmcm_n.msky130_fd_pr__pfet_01v8_lvt xmpk_n.msky130_fd_pr__pfet_01v8_lvt
  let branch2 = branch2 + onoise.m.xdut.xservo.$dev
end
let int2 = 0
foreach dev xmi_p.msky130_fd_pr__nfet_01v8_lvt xmi_n.msky130_fd_pr__nfet_01v8_lvt
  let int2 = int2 + onoise.m.xdut.xservo.$dev
end
foreach dev xmc1.msky130_fd_pr__pfet_01v8_lvt xmc2.msky130_fd_pr__pfet_01v8_lvt xmpa_p.msky130_fd_pr__pfet_01v8_lvt xmpb_p.msky130_fd_pr__pfet_01v8_lvt xmpa_n.msky130_fd_pr__pfet_01v8_lvt xmpb_n.msky130_fd_pr__pfet_01v8_lvt xmpk_p.msky130_fd_pr__pfet_01v8_lvt xmpk_n.msky130_fd_pr__pfet_01v8_lvt xmcm_p.msky130_fd_pr__pfet_01v8_lvt xmcm_n.msky130_fd_pr__pfet_01v8_lvt xmct.msky130_fd_pr__pfet_01v8_lvt xmpc1.msky130_fd_pr__pfet_01v8_lvt xmpcas.msky130_fd_pr__pfet_01v8_lvt xmpncas.msky130_fd_pr__pfet_01v8_lvt xmpr.msky130_fd_pr__pfet_01v8_lvt
  let int2 = int2 + onoise.m.xdut.xservo.$dev
end
foreach dev xmot.msky130_fd_pr__nfet_01v8 xmna_p.msky130_fd_pr__nfet_01v8 xmno_p.msky130_fd_pr__nfet_01v8 xmnk_p.msky130_fd_pr__nfet_01v8 xmna_n.msky130_fd_pr__nfet_01v8 xmno_n.msky130_fd_pr__nfet_01v8 xmnk_n.msky130_fd_pr__nfet_01v8 xmnc1.msky130_fd_pr__nfet_01v8 xmnc2.msky130_fd_pr__nfet_01v8 xmlegc.msky130_fd_pr__nfet_01v8 xmncas.msky130_fd_pr__nfet_01v8
  let int2 = int2 + onoise.m.xdut.xservo.$dev
end
foreach dev xroi_p.rbody xroi_p.rhead xroi_n.rbody xroi_n.rhead xrpr.rbody xrpr.rhead xrt.rbody xrt.rhead xrot.rbody xrot.rhead
  let int2 = int2 + onoise_r.xdut.xservo.$dev
end

* bias block, which reaches the output through the servo tail
let bias2 = 0
foreach dev xmn1a.msky130_fd_pr__nfet_01v8 xmn1b.msky130_fd_pr__nfet_01v8 xmn1c.msky130_fd_pr__nfet_01v8 xmn1d.msky130_fd_pr__nfet_01v8 xmn2a.msky130_fd_pr__nfet_01v8 xmn2b.msky130_fd_pr__nfet_01v8 xmn2c.msky130_fd_pr__nfet_01v8 xmn2d.msky130_fd_pr__nfet_01v8 xmp3a.msky130_fd_pr__pfet_01v8 xmp3b.msky130_fd_pr__pfet_01v8 xmp3c.msky130_fd_pr__pfet_01v8 xmp3d.msky130_fd_pr__pfet_01v8 xmp4a.msky130_fd_pr__pfet_01v8 xmp4b.msky130_fd_pr__pfet_01v8 xmp4c.msky130_fd_pr__pfet_01v8 xmp4d.msky130_fd_pr__pfet_01v8 xms2.msky130_fd_pr__nfet_01v8 xms3.msky130_fd_pr__nfet_01v8
  let bias2 = bias2 + onoise.m.xbias.$dev
end
foreach dev xms1a.msky130_fd_pr__pfet_01v8 xms1b.msky130_fd_pr__pfet_01v8 xms1c.msky130_fd_pr__pfet_01v8 xms1d.msky130_fd_pr__pfet_01v8 xmtia1.msky130_fd_pr__pfet_01v8 xmtia2.msky130_fd_pr__pfet_01v8 xmtia3.msky130_fd_pr__pfet_01v8 xmtia4.msky130_fd_pr__pfet_01v8 xmtia5.msky130_fd_pr__pfet_01v8 xmservo1.msky130_fd_pr__pfet_01v8 xmservo2.msky130_fd_pr__pfet_01v8 xmservo3.msky130_fd_pr__pfet_01v8 xmservo4.msky130_fd_pr__pfet_01v8 xmservo5.msky130_fd_pr__pfet_01v8 xmlpf1.msky130_fd_pr__pfet_01v8 xmlpf2.msky130_fd_pr__pfet_01v8 xmlpf3.msky130_fd_pr__pfet_01v8 xmlpf4.msky130_fd_pr__pfet_01v8 xmcmp.msky130_fd_pr__pfet_01v8
  let bias2 = bias2 + onoise.m.xbias.$dev
end
foreach dev xrs.rbody xrs.rhead xrt1.rbody xrt1.rhead xrt2.rbody xrt2.rhead xrt3.rbody xrt3.rhead xrt4.rbody xrt4.rhead xrb1.rbody xrb1.rhead xrb2.rbody xrb2.rhead xrb3.rbody xrb3.rhead xrb4.rbody xrb4.rhead
  let bias2 = bias2 + onoise_r.xbias.$dev
end

* the rest is the op amp, its switches and the mixer and filter load
let in_v = 1e12*sqrt(inoise_spectrum)
let rf_v = 1e12*sqrt(rf2*to_input)
let servo_src_v = 1e12*sqrt(src2*to_input)
let servo_int_v = 1e12*sqrt(int2*to_input)
let servo_branch_v = 1e12*sqrt(branch2*to_input)
let bias_v = 1e12*sqrt(bias2*to_input)
let tia_v = 1e12*sqrt((onoise_spectrum - rf2 - src2 - int2 - bias2)*to_input)
let servo_v = 1e12*sqrt((src2 + int2)*to_input)

* 1 kHz
let in_pa = in_v[1]
let rf_pa = rf_v[1]
let tia_pa = tia_v[1]
let servo_pa = servo_v[1]
let servo_src_pa = servo_src_v[1]
let servo_int_pa = servo_int_v[1]
let servo_branch_pa = servo_branch_v[1]
let bias_pa = bias_v[1]
echo "in_pa = $&in_pa"
echo "rf_pa = $&rf_pa"
echo "tia_pa = $&tia_pa"
echo "servo_pa = $&servo_pa"
echo "servo_src_pa = $&servo_src_pa"
echo "servo_int_pa = $&servo_int_pa"
echo "servo_branch_pa = $&servo_branch_pa"
echo "bias_pa = $&bias_pa"

* 100 Hz
let in_100_pa = in_v[0]
let rf_100_pa = rf_v[0]
let tia_100_pa = tia_v[0]
let servo_100_pa = servo_v[0]
let servo_src_100_pa = servo_src_v[0]
let servo_int_100_pa = servo_int_v[0]
let servo_branch_100_pa = servo_branch_v[0]
let bias_100_pa = bias_v[0]
echo "in_100_pa = $&in_100_pa"
echo "rf_100_pa = $&rf_100_pa"
echo "tia_100_pa = $&tia_100_pa"
echo "servo_100_pa = $&servo_100_pa"
echo "servo_src_100_pa = $&servo_src_100_pa"
echo "servo_int_100_pa = $&servo_int_100_pa"
echo "servo_branch_100_pa = $&servo_branch_100_pa"
echo "bias_100_pa = $&bias_100_pa"
.endc
.end
