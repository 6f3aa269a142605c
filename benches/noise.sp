* Core input-referred current noise at 1 kHz, 100 Hz and 2 kHz with the photodiode model

.include core_fixture.sp

* 10 uA of photodiode DC, AC input for the noise
.param photo_dc=10u photo_ac=1

xdut vdd 0 in_p in_n tia_p tia_n tia_p tia_n tia_p tia_n vcm ib_tia ib_servo gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4 core

.control
set sqrnoise
noise v(tia_p,tia_n) ipd lin 1 1k 1k 1
setplot noise1
let to_input = inoise_spectrum/onoise_spectrum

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

* The extraction renumbers the core's devices, so their shares are listed by noise_parts on the
* schematic; the bias block stays a schematic here.
let in_pa = 1e12*sqrt(inoise_spectrum)
let bias_pa = 1e12*sqrt(bias2*to_input)
echo "in_pa = $&in_pa"
echo "bias_pa = $&bias_pa"

* the band's ends, each a run of its own so that the 1 kHz figures above stay as they were
noise v(tia_p,tia_n) ipd lin 1 100 100 1
let in_100_pa = 1e12*sqrt(inoise_spectrum)
echo "in_100_pa = $&in_100_pa"
noise v(tia_p,tia_n) ipd lin 1 2k 2k 1
let in_2k_pa = 1e12*sqrt(inoise_spectrum)
echo "in_2k_pa = $&in_2k_pa"
.endc
.end
