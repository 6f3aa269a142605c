* gm-C biquad of unit transconductors with the offset DAC
.include lpf_ota.spice

.subckt lpf vdd vss in_p in_n out_p out_n vcm ib_lpf dac0 dac1 dac2 dac3 dac4 dac_half

* bias
xbias vdd vss ib_lpf vbp vbnc vbpc lpf_bias

* input transconductor, two units into the first integrator
xin_a vdd vss in_p in_n mid_p mid_n vcm mid_p mid_n ina_p ina_n ib_lpf vbp vbnc vbpc lpf_ota
xin_b vdd vss in_p in_n mid_p mid_n vcm mid_p mid_n inb_p inb_n ib_lpf vbp vbnc vbpc lpf_ota

* feedback unit, carries the DAC
xfb vdd vss out_n out_p mid_p mid_n vcm mid_p mid_n fb_p fb_n ib_lpf vbp vbnc vbpc lpf_ota

* second integrator and damping, small units: their offset and low-frequency noise only move mid_p - mid_n,
* because at DC out_p - out_n is set where the currents into mid balance
xint vdd vss mid_p mid_n out_p out_n vcm out_p out_n int_p int_n ib_lpf vbp vbnc vbpc lpf_ota_small
xdamp vdd vss out_n out_p out_p out_n vcm out_p out_n damp_p damp_n ib_lpf vbp vbnc vbpc lpf_ota_small

* integrating capacitors, halves in opposite orientation
xc1_0 mid_p mid_n sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ unit of 30 pF, C1 is four units
xc1_1 mid_n mid_p sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ unit
xc1_2 mid_p mid_n sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ unit
xc1_3 mid_n mid_p sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ unit
xc2_0 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ C2 is two units for Q = 0.707
xc2_1 out_n out_p sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ unit

* DAC reference, 32 nA into 16 unit widths
xmdr1 vbd vbp dr1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.56 l=20 ad=0.45 as=0.45 pd=3.7 ps=3.7 $ 0.156 of the 0.2 uA vbp diode, sets the 2.0 mV step
xmdr2 dr1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.56 l=20 ad=0.45 as=0.45 pd=3.7 ps=3.7 $ stack
xmdr3 vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 16 unit widths, unit current near 2 nA

* code units, pulled from the fb load that lowers out_p - out_n
xmu0_0 fb_n vbd bit0 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, area 40 for a 1.5% sigma
xms0 bit0 dac0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch at the source, off leakage well under 10 pA
xmu1_0 fb_n vbd bit1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu1_1 fb_n vbd bit1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1 bit1 dac1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2_0 fb_n vbd bit2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2_1 fb_n vbd bit2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2_2 fb_n vbd bit2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2_3 fb_n vbd bit2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 bit2 dac2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3_0 fb_n vbd bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3_1 fb_n vbd bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3_2 fb_n vbd bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3_3 fb_n vbd bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3_4 fb_n vbd bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3_5 fb_n vbd bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3_6 fb_n vbd bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3_7 fb_n vbd bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 bit3 dac3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu4_0 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_1 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_2 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_3 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_4 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_5 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_6 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_7 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_8 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_9 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_10 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_11 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_12 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_13 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_14 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu4_15 fb_n vbd bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4 bit4 dac4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* centre units, code 16 balances them
xmuc_0 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_1 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_2 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_3 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_4 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_5 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_6 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_7 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_8 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_9 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_10 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_11 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_12 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_13 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_14 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuc_15 fb_p vbd centre vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsc centre vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches the code switches

* half-step cell, two units in series
xmh1 fb_p vbd half1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh2 half1 vbd half vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsh half dac_half vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_mid_p mid_p vss 60f
cw_mid_n mid_n vss 60f
cw_out_p out_p vss 60f
cw_out_n out_n vss 60f
cw_in_p in_p vss 30f
cw_in_n in_n vss 30f
cw_plate_mid_p mid_p vss 200f
cw_plate_mid_n mid_n vss 200f
cw_plate_out_p out_p vss 100f
cw_plate_out_n out_n vss 100f
cw_fb_p fb_p vss 60f
cw_fb_n fb_n vss 60f
cw_vbd vbd vss 40f
cw_ib_lpf ib_lpf vss 60f
cw_vbp vbp vss 60f
cw_vbnc vbnc vss 60f
cw_vbpc vbpc vss 60f
.ends lpf
