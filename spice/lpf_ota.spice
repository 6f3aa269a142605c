* Filter unit transconductor and the shared filter bias

* Unit transconductor, about 16 nS at tt from in_p - in_n to the current into out_p (out of out_n).
* The CMFB senses cm_p/cm_n, which the filter ties to out_p/out_n.
* trim_p/trim_n are the load diodes, where the offset DAC pulls its current.
.subckt lpf_ota vdd vss in_p in_n out_p out_n vcm cm_p cm_n trim_p trim_n vbn vbp vbnc vbpc

* input pair and degeneration
xm1 trim_p in_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6 $ lvt and W/L 50 keep the source above 0.15 V at 0.51 V in, ss_cold
xm2 trim_n in_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6 $ matched to xm1
xrdeg_p src_p deg_mid vss sky130_fd_pr__res_high_po w=0.35 l=920 $ 1.7 MOhm in all sets I0 R near 1.1 V for 0.6 V of linear range
xrdeg_n src_n deg_mid vss sky130_fd_pr__res_high_po w=0.35 l=920 $ second half, keeps both sources loaded alike

* tails, 0.6 uA each
xmt1 src_p vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 0.6 of the 10/20 bias diode, near weak inversion for a low VDS
xmt2 src_n vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ matched to xmt1

* load diodes
xmp1 trim_p trim_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.6 ps=42.6 $ lvt because a standard PMOS diode needs 1.2 V, 28 times the output W/L, the longer output has the lower current density
xmp2 trim_n trim_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=20 ad=6.09 as=6.09 pd=42.6 ps=42.6 $ matched to xmp1

* output sources, current divided by about 28
xmsp1 sp1 trim_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W/L 3/80 in four, about 16 nA, sets Gm with the 1.7 MOhm
xmsp2 sp2 trim_p sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack
xmsp3 sp3 trim_p sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack
xmsp4 casp_p trim_p sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack
xmcp_p out_p vbpc casp_p vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode, W/L 2 leaves the long source 0.3 V
xmsn1 sn1 trim_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xmsp1
xmsn2 sn2 trim_n sn1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack
xmsn3 sn3 trim_n sn2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack
xmsn4 casp_n trim_n sn3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack
xmcp_n out_n vbpc casp_n vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to xmcp_p

* output sinks, set by the CMFB
xmkp1 kp1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ W/L 1.6/80 in four, matches the 21 nA sources at 50 nA in the CMFB diode
xmkp2 kp2 cmfb kp1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ stack
xmkp3 kp3 cmfb kp2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ stack
xmkp4 casn_p cmfb kp3 vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ stack
xmcn_p out_p vbnc casn_p vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode, W/L 2 leaves the long source 0.3 V
xmkn1 kn1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ matched to xmkp1
xmkn2 kn2 cmfb kn1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ stack
xmkn3 kn3 cmfb kn2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ stack
xmkn4 casn_n cmfb kn3 vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ stack
xmcn_n out_n vbnc casn_n vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to xmcn_p

* CMFB, two PMOS pairs against vcm
xmct_a cma vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=20 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ 50 nA, 1/4 of the vbp diode
xmca1 vss cm_p cma vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the tail saturated at 0.81 V, W/L 0.5 lowers the CM loop gain
xmca2 cmfb vcm cma vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmca1
xmct_b cmb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=20 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ matched to xmct_a
xmcb1 vss cm_n cmb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmca1
xmcb2 cmfb vcm cmb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmca1
xmcd1 cmfb cmfb cd1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ diode for the 50 nA from the vcm side, the sinks copy about 0.4
xmcd2 cd1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ stack

* CM loop compensation
* The sink gates put a pole near 80 kHz on cmfb, so each output gets 1 pF to ground to hold the CM crossover well below it.
xccm_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccm_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads
cw_srcp src_p vss 20f
cw_srcn src_n vss 20f
cw_trimp trim_p vss 30f
cw_trimn trim_n vss 30f
cw_outp out_p vss 15f
cw_outn out_n vss 15f
cw_cmfb cmfb vss 15f
.ends lpf_ota


* Filter bias from ib_lpf (1 uA into the NMOS diode at vbn)
.subckt lpf_bias vdd vss vbn vbp vbnc vbpc

* NMOS reference
xmb1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ takes ib_lpf

* PMOS reference, 0.2 uA
xmb3 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/5 of the reference
xmb5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ CMFB tails copy 1/4 of it

* NMOS cascode gate
xmb6 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=20 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ 50 nA
xmb7 vbnc vbnc b7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ W/L 0.5/40 puts vbnc 0.3 V above the cascode VGS
xmb7b b7 vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ stack

* PMOS cascode gate
xmb8 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA
xmb10 vbpc vbpc b10 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ W/L 0.5/40 leaves the output sources 0.3 V
xmb10b b10 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ stack

* estimated wire loads
cw_vbn vbn vss 50f
cw_vbp vbp vss 50f
cw_vbnc vbnc vss 30f
cw_vbpc vbpc vss 30f
.ends lpf_bias
