* gm-C biquad of unit transconductors with the offset DAC
.include lpf_ota.spice

.subckt lpf vdd vss in_p in_n out_p out_n mid_p mid_n sense_mid_p sense_mid_n sense_out_p sense_out_n vcm ib_lpf dac0 dac1 dac2 dac3 dac4 dac_half

* bias
xbias vdd vss ib_lpf vbp vbnc vbpc lpf_bias

* The units' CMFB sense inputs are ports, joined to mid and out by the level above, so that a loop
* bench can break both common-mode loops inside this cell.

* input transconductor, two units into the first integrator
xin_a vdd vss in_p in_n mid_p mid_n vcm sense_mid_p sense_mid_n ina_p ina_n ib_lpf vbp vbnc vbpc lpf_ota
xin_b vdd vss in_p in_n mid_p mid_n vcm sense_mid_p sense_mid_n inb_p inb_n ib_lpf vbp vbnc vbpc lpf_ota

* feedback unit, carries the DAC
xfb vdd vss out_n out_p mid_p mid_n vcm sense_mid_p sense_mid_n fb_p fb_n ib_lpf vbp vbnc vbpc lpf_ota

* second integrator and damping, small units: their offset and low-frequency noise only move mid_p - mid_n,
* because at DC out_p - out_n is set where the currents into mid balance
xint vdd vss mid_p mid_n out_p out_n vcm sense_out_p sense_out_n int_p int_n ib_lpf vbp vbnc vbpc lpf_ota_small
xdamp vdd vss out_n out_p out_p out_n vcm sense_out_p sense_out_n damp_p damp_n ib_lpf vbp vbnc vbpc lpf_ota_small

* integrating capacitors, halves in opposite orientation
xc1_0 mid_p mid_n sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ unit of 30 pF, C1 is four units
xc1_1 mid_n mid_p sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ unit
xc1_2 mid_p mid_n sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ unit
xc1_3 mid_n mid_p sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ unit
xc2_0 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ C2 is two units for Q = 0.707
xc2_1 out_n out_p sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ unit

* DAC reference, about 35 nA into 16 unit widths
* A copy of the filter bias alone made the step grow with the bias, from 1.47 mV at ss_cold to 2.83 mV
* at ff_hot. About three quarters of the reference is now VGS over a poly resistor, which falls where
* the bias rises, so the step stays within 1.82 to 2.10 mV over the corners.
xmdr1 vbr vbp dr1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.52 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ 8 nA from a 0.2 uA vbp unit, the rising share
xmdr2 dr1 vbp dr2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.52 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ stack
xmdr4 dr2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.52 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ stack
xmdr3 vbr vbd vss vss sky130_fd_pr__nfet_01v8 w=32 l=20 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 16 unit widths, unit current near 2 nA, drain near the units' drain voltage

* gate buffer
* The 48 unit gates on vbd are about 20 pF, which a diode at 35 nA took 130 to 160 us to charge.
* A follower drives them instead. xcdr holds the loop's crossover well below the follower's pole;
* with 0.4 pF it went into a limit cycle.
xmdf vdd vbr vbd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 20 uA, its pole near 2 MHz
xrdf vbd vss vss sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kOhm, about 20 uA
xcdr vbr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* start-up kick
* Until vbd nears its level, 0.2 uA charges vbr besides the reference. xmdk3 takes the kick away once
* vbd passes a few hundred millivolts, below its level at every corner (0.35 V at ff_hot, 0.49 V at
* ss_cold), so the step reads the same with and without the kick.
xmdk1 ki vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ one 0.2 uA vbp unit
xmdk2 vbr kick ki vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, off leakage far below the 35 nA reference
xmdk3 kick vbd vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ senses vbd against the pull-up
xmdk4 kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.52 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ about 20 nA pull-up

* VGS over R, the falling share
xmdu dy vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=20 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ 50 nA into the sensing device
xmdv1 dy dx vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ deep weak inversion for a steep VGS, 0.43 V at ss_cold to 0.29 V at ff_hot
xmdv2 dz dy dx vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, carries VGS over R
xrdc1 dx rdc1 vss sky130_fd_pr__res_high_po w=0.35 l=259 $ three segments, about 0.45 uA at tt
xrdc2 rdc1 rdc2 vss sky130_fd_pr__res_high_po w=0.35 l=259
xrdc3 rdc2 vss vss sky130_fd_pr__res_high_po w=0.35 l=259
xmdz1 dz dz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units in parallel against four in series divide by 16, lvt keeps xmdv2 saturated at ss_cold
xmdz2 dz dz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdz3 dz dz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdz4 dz dz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdo1 vbr dz do1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 28 nA into vbr
xmdo2 do1 dz do2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdo3 do2 dz do3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdo4 do3 dz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
cw_sense_mid_p sense_mid_p vss 20f
cw_sense_mid_n sense_mid_n vss 20f
cw_sense_out_p sense_out_p vss 20f
cw_sense_out_n sense_out_n vss 20f
cw_fb_p fb_p vss 60f
cw_fb_n fb_n vss 60f
cw_vbd vbd vss 40f
cw_dx dx vss 20f
cw_vbr vbr vss 20f
cw_kick kick vss 5f
cw_dy dy vss 10f
cw_dz dz vss 20f
cw_ib_lpf ib_lpf vss 60f
cw_vbp vbp vss 60f
cw_vbnc vbnc vss 60f
cw_vbpc vbpc vss 60f
.ends lpf
