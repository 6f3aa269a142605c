* Filter unit transconductor and the shared filter bias

* Unit transconductor, about 16 nS at tt from in_p - in_n to the current into out_p (out of out_n).
* The CMFB senses cm_p/cm_n, which the filter ties to out_p/out_n.
* trim_p/trim_n are the load diodes, where the offset DAC pulls its current.
* The current-setting devices are large and run the mirrors well above weak inversion, because a branch
* current error reaches the input multiplied by the branch current over Gm, about 1 V.
.subckt lpf_ota vdd vss in_p in_n out_p out_n vcm cm_p cm_n trim_p trim_n vbn vbp vbnc vbpc

* input pair and degeneration
xm1 trim_p in_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58 $ lvt and W/L 150 keep the tails and the loads in saturation at 0.6 V in, ss_cold
xm2 trim_n in_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58 $ matched to xm1
xrdeg_p src_p deg_mid vss sky130_fd_pr__res_high_po w=0.35 l=920 $ 1.7 MOhm in all sets I0 R near 1.1 V for 0.6 V of linear range
xrdeg_n src_n deg_mid vss sky130_fd_pr__res_high_po w=0.35 l=920 $ second half, keeps both sources loaded alike

* tails, 0.6 uA each
xmt1_1 tp1 vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L 40/40 in weak inversion for 0.08 V of headroom, area 1600 for 0.12% matching
xmt1_2 src_p vbn tp1 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt2_1 tn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xmt1
xmt2_2 src_n vbn tn1 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* load diodes
xmp1_1 lp1 trim_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt for 0.9 V at ss_cold, W/L 30/80 puts the mirror near 1.6 uA a square
xmp1_2 lp2 trim_p lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmp1_3 lp3 trim_p lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmp1_4 trim_p trim_p lp3 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmp2_1 ln1 trim_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to xmp1
xmp2_2 ln2 trim_n ln1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmp2_3 ln3 trim_n ln2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmp2_4 trim_n trim_n ln3 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* output sources, current divided by 26
xmsp1 sp1 trim_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ W/L 5.2/360 at the load density, area 1872 holds the side error near 0.25%
xmsp2 sp2 trim_p sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp3 sp3 trim_p sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp4 sp4 trim_p sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp5 sp5 trim_p sp4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp6 sp6 trim_p sp5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp7 sp7 trim_p sp6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp8 sp8 trim_p sp7 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp9 sp9 trim_p sp8 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp10 sp10 trim_p sp9 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp11 sp11 trim_p sp10 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp12 sp12 trim_p sp11 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp13 sp13 trim_p sp12 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp14 sp14 trim_p sp13 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp15 sp15 trim_p sp14 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp16 sp16 trim_p sp15 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp17 sp17 trim_p sp16 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsp18 casp_p trim_p sp17 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmcp_p out_p vbpc casp_p vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode, W/L 2 leaves the long source 0.35 V
xmsn1 sn1 trim_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ matched to xmsp1
xmsn2 sn2 trim_n sn1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn3 sn3 trim_n sn2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn4 sn4 trim_n sn3 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn5 sn5 trim_n sn4 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn6 sn6 trim_n sn5 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn7 sn7 trim_n sn6 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn8 sn8 trim_n sn7 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn9 sn9 trim_n sn8 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn10 sn10 trim_n sn9 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn11 sn11 trim_n sn10 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn12 sn12 trim_n sn11 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn13 sn13 trim_n sn12 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn14 sn14 trim_n sn13 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn15 sn15 trim_n sn14 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn16 sn16 trim_n sn15 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn17 sn17 trim_n sn16 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmsn18 casp_n trim_n sn17 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=20 ad=1.508 as=1.508 pd=10.98 ps=10.98
xmcp_n out_n vbpc casp_n vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to xmcp_p

* output sinks, set by the CMFB
xmkp1 kp1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/260 in strong inversion, copies 0.23 of the CMFB diode
xmkp2 kp2 cmfb kp1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp3 kp3 cmfb kp2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp4 kp4 cmfb kp3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp5 kp5 cmfb kp4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp6 kp6 cmfb kp5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp7 kp7 cmfb kp6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp8 kp8 cmfb kp7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp9 kp9 cmfb kp8 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp10 kp10 cmfb kp9 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp11 kp11 cmfb kp10 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp12 kp12 cmfb kp11 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp13 casn_p cmfb kp12 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn_p out_p vbnc casn_p vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode, W/L 2 leaves the long sink 0.3 V
xmkn1 kn1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmkp1
xmkn2 kn2 cmfb kn1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn3 kn3 cmfb kn2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn4 kn4 cmfb kn3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn5 kn5 cmfb kn4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn6 kn6 cmfb kn5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn7 kn7 cmfb kn6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn8 kn8 cmfb kn7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn9 kn9 cmfb kn8 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn10 kn10 cmfb kn9 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn11 kn11 cmfb kn10 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn12 kn12 cmfb kn11 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn13 casn_n cmfb kn12 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn_n out_n vbnc casn_n vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to xmcn_p

* CMFB, two PMOS pairs against vcm
* Each pair is degenerated between split tails to stay linear with its node 0.35 V either side of vcm.
* Undegenerated weak-inversion pairs saturated at the full-scale swing and lost the common mode.
xmcta1_1 cta1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ about 57 nA at tt, L 60 holds it while the source moves and W puts the output CM within 10 mV of vcm at the corners
xmcta1_2 cta1_2 vbp cta1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmcta1_3 cma1 vbp cta1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmca1 vss cm_p cma1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 40 keeps VSG low enough for the tail to feed it with cm_p 0.35 V above vcm at ss_cold
xmcta2_1 cta2_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ matched to xmcta1
xmcta2_2 cta2_2 vbp cta2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmcta2_3 cma2 vbp cta2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmca2 cmfb vcm cma2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xmca1
xrca_1 cma1 rca_1 vss sky130_fd_pr__res_high_po w=0.35 l=920 $ nine units of 0.92 MOhm, tail current times R is 0.47 V at tt and 0.38 V at ss_cold
xrca_2 rca_1 rca_2 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_3 rca_2 rca_3 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_4 rca_3 rca_4 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_5 rca_4 rca_5 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_6 rca_5 rca_6 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_7 rca_6 rca_7 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_8 rca_7 rca_8 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_9 rca_8 cma2 vss sky130_fd_pr__res_high_po w=0.35 l=920
xmctb1_1 ctb1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ matched to xmcta1
xmctb1_2 ctb1_2 vbp ctb1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmctb1_3 cmb1 vbp ctb1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmcb1 vss cm_n cmb1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xmca1
xmctb2_1 ctb2_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ matched to xmcta1
xmctb2_2 ctb2_2 vbp ctb2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmctb2_3 cmb2 vbp ctb2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmcb2 cmfb vcm cmb2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xmca1
xrcb_1 cmb1 rcb_1 vss sky130_fd_pr__res_high_po w=0.35 l=920 $ matched to xrca
xrcb_2 rcb_1 rcb_2 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_3 rcb_2 rcb_3 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_4 rcb_3 rcb_4 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_5 rcb_4 rcb_5 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_6 rcb_5 rcb_6 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_7 rcb_6 rcb_7 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_8 rcb_7 rcb_8 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_9 rcb_8 cmb2 vss sky130_fd_pr__res_high_po w=0.35 l=920
xmcd1 cd1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the 100 nA from the vcm side, W/L 1/60 so the sinks copy about 0.23
xmcd2 cd2 cmfb cd1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcd3 cmfb cmfb cd2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CM loop compensation
* The long sinks put a pole near 40 kHz on cmfb, so each output gets 2 pF to ground to hold the CM crossover well below it.
xccm_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccm_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* estimated wire loads
cw_srcp src_p vss 40f
cw_srcn src_n vss 40f
cw_trimp trim_p vss 60f
cw_trimn trim_n vss 60f
cw_outp out_p vss 20f
cw_outn out_n vss 20f
cw_cmfb cmfb vss 30f
.ends lpf_ota


* Small unit for the second integrator and the damping of the biquad. At DC their currents balance
* on the out node only by moving the mid node, so their offset and low-frequency noise never reach
* out_p - out_n; only their Gm matters, which is set by the same input pair, degeneration, tail and
* mirror ratio as lpf_ota. The mirrors are short stacks at a lower current density instead of the
* matched unit's long ones.
.subckt lpf_ota_small vdd vss in_p in_n out_p out_n vcm cm_p cm_n trim_p trim_n vbn vbp vbnc vbpc

* input pair, degeneration and tails as lpf_ota, so Gm is the matched unit's
xm1 trim_p in_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58 $ as lpf_ota, 1/gm is 3% of the degeneration
xm2 trim_n in_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=300 l=2 ad=87 as=87 pd=600.58 ps=600.58 $ as xm1
xrdeg_p src_p deg_mid vss sky130_fd_pr__res_high_po w=0.35 l=920 $ as lpf_ota, sets Gm
xrdeg_n src_n deg_mid vss sky130_fd_pr__res_high_po w=0.35 l=920 $ as xrdeg_p
xmt1_1 tp1 vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as lpf_ota, 0.6 uA
xmt1_2 src_p vbn tp1 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt2_1 tn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xmt1
xmt2_2 src_n vbn tn1 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* load diodes
xmp1 trim_p trim_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ W/L 1.5, 0.4 uA a square, one device
xmp2 trim_n trim_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as xmp1

* output sources, current divided by 26 at the same density
xmsp1 sp1 trim_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.62 l=20 ad=1.34 as=1.34 pd=9.82 ps=9.82 $ W/L 4.62/80, 1.5 over 25.97 as in lpf_ota
xmsp2 sp2 trim_p sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.62 l=20 ad=1.34 as=1.34 pd=9.82 ps=9.82
xmsp3 sp3 trim_p sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.62 l=20 ad=1.34 as=1.34 pd=9.82 ps=9.82
xmsp4 casp_p trim_p sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.62 l=20 ad=1.34 as=1.34 pd=9.82 ps=9.82
xmcp_p out_p vbpc casp_p vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode as lpf_ota
xmsn1 sn1 trim_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.62 l=20 ad=1.34 as=1.34 pd=9.82 ps=9.82 $ as xmsp1
xmsn2 sn2 trim_n sn1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.62 l=20 ad=1.34 as=1.34 pd=9.82 ps=9.82
xmsn3 sn3 trim_n sn2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.62 l=20 ad=1.34 as=1.34 pd=9.82 ps=9.82
xmsn4 casp_n trim_n sn3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.62 l=20 ad=1.34 as=1.34 pd=9.82 ps=9.82
xmcp_n out_n vbpc casp_n vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as xmcp_p

* output sinks, set by the CMFB
xmkp1 kp1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/80 copies 0.22 of the 1/20 diode (0.25 drawn, less for the longer L)
xmkp2 kp2 cmfb kp1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp3 kp3 cmfb kp2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp4 casn_p cmfb kp3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn_p out_p vbnc casn_p vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ cascode as lpf_ota
xmkn1 kn1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmkp1
xmkn2 kn2 cmfb kn1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn3 kn3 cmfb kn2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn4 casn_n cmfb kn3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn_n out_n vbnc casn_n vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as xmcn_p

* CMFB as lpf_ota, with a one-device diode
xmcta1_1 cta1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as lpf_ota
xmcta1_2 cta1_2 vbp cta1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmcta1_3 cma1 vbp cta1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmca1 vss cm_p cma1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as lpf_ota
xmcta2_1 cta2_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as xmcta1
xmcta2_2 cta2_2 vbp cta2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmcta2_3 cma2 vbp cta2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmca2 cmfb vcm cma2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmca1
xrca_1 cma1 rca_1 vss sky130_fd_pr__res_high_po w=0.35 l=920 $ as lpf_ota
xrca_2 rca_1 rca_2 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_3 rca_2 rca_3 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_4 rca_3 rca_4 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_5 rca_4 rca_5 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_6 rca_5 rca_6 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_7 rca_6 rca_7 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_8 rca_7 rca_8 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrca_9 rca_8 cma2 vss sky130_fd_pr__res_high_po w=0.35 l=920
xmctb1_1 ctb1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as xmcta1
xmctb1_2 ctb1_2 vbp ctb1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmctb1_3 cmb1 vbp ctb1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmcb1 vss cm_n cmb1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmca1
xmctb2_1 ctb2_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as xmcta1
xmctb2_2 ctb2_2 vbp ctb2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmctb2_3 cmb2 vbp ctb2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=20 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmcb2 cmfb vcm cmb2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmca1
xrcb_1 cmb1 rcb_1 vss sky130_fd_pr__res_high_po w=0.35 l=920 $ as xrca
xrcb_2 rcb_1 rcb_2 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_3 rcb_2 rcb_3 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_4 rcb_3 rcb_4 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_5 rcb_4 rcb_5 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_6 rcb_5 rcb_6 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_7 rcb_6 rcb_7 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_8 rcb_7 rcb_8 vss sky130_fd_pr__res_high_po w=0.35 l=920
xrcb_9 rcb_8 cmb2 vss sky130_fd_pr__res_high_po w=0.35 l=920
xmcd cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the 100 nA from the vcm side, the sinks' width

* CM loop compensation as lpf_ota; the cmfb pole is higher here, its gate area a third
xccm_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccm_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* estimated wire loads
cw_srcp src_p vss 40f
cw_srcn src_n vss 40f
cw_trimp trim_p vss 40f
cw_trimn trim_n vss 40f
cw_outp out_p vss 20f
cw_outn out_n vss 20f
cw_cmfb cmfb vss 20f
.ends lpf_ota_small


* Filter bias from ib_lpf (4 uA into the NMOS diode at vbn)
* At 50 nA to 1 uA a branch, the tail, CMFB and cascode gates needed 100 to 300 us to settle within 2%
* after power-up, and the filter's common-mode start-up knocked the cascode gates out again. The
* branches now run 0.5 to 4 uA. The vbn, vbp and vbpc branches repeat the earlier units at their
* density, so those gates have not moved. The vbnc branch has wider units and sits 1 to 4 mV higher.
.subckt lpf_bias vdd vss vbn vbp vbnc vbpc

* NMOS reference
xmb1a_1 b1a vbn vss vss sky130_fd_pr__nfet_01v8 w=67 l=20 ad=19.43 as=19.43 pd=134.58 ps=134.58 $ four of the former 1 uA stack, same L and density as the tails
xmb1a_2 vbn vbn b1a vss sky130_fd_pr__nfet_01v8 w=67 l=20 ad=19.43 as=19.43 pd=134.58 ps=134.58
xmb1b_1 b1b vbn vss vss sky130_fd_pr__nfet_01v8 w=67 l=20 ad=19.43 as=19.43 pd=134.58 ps=134.58
xmb1b_2 vbn vbn b1b vss sky130_fd_pr__nfet_01v8 w=67 l=20 ad=19.43 as=19.43 pd=134.58 ps=134.58
xmb1c_1 b1c vbn vss vss sky130_fd_pr__nfet_01v8 w=67 l=20 ad=19.43 as=19.43 pd=134.58 ps=134.58
xmb1c_2 vbn vbn b1c vss sky130_fd_pr__nfet_01v8 w=67 l=20 ad=19.43 as=19.43 pd=134.58 ps=134.58
xmb1d_1 b1d vbn vss vss sky130_fd_pr__nfet_01v8 w=67 l=20 ad=19.43 as=19.43 pd=134.58 ps=134.58
xmb1d_2 vbn vbn b1d vss sky130_fd_pr__nfet_01v8 w=67 l=20 ad=19.43 as=19.43 pd=134.58 ps=134.58

* PMOS reference, 2 uA
xmb3_0_1 b30 vbn vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38 $ ten of the former 0.2 uA sink, 1/20 of the reference each
xmb3_0_2 vbp vbn b30 vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_1_1 b31 vbn vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_1_2 vbp vbn b31 vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_2_1 b32 vbn vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_2_2 vbp vbn b32 vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_3_1 b33 vbn vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_3_2 vbp vbn b33 vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_4_1 b34 vbn vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_4_2 vbp vbn b34 vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_5_1 b35 vbn vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_5_2 vbp vbn b35 vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_6_1 b36 vbn vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_6_2 vbp vbn b36 vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_7_1 b37 vbn vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_7_2 vbp vbn b37 vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_8_1 b38 vbn vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_8_2 vbp vbn b38 vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_9_1 b39 vbn vss vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb3_9_2 vbp vbn b39 vss sky130_fd_pr__nfet_01v8 w=13.4 l=20 ad=3.886 as=3.886 pd=27.38 ps=27.38
xmb5_0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ ten of the former diode, the CMFB tails copy 0.28 of one
xmb5_1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb5_2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb5_3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb5_4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb5_5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb5_6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb5_7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb5_8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb5_9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6

* NMOS cascode gate, 2 uA
xmb6_0 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ the vbp unit, about 0.2 uA each
xmb6_1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb6_2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb6_3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb6_4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb6_5 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb6_6 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb6_7 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb6_8 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb6_9 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmb7_0_1 b70 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/40, seventeen stacks put vbnc 1 to 4 mV above the former 0.5/40 diode at tt, ss_cold and ff_hot
xmb7_0_2 vbnc vbnc b70 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_1_1 b71 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_1_2 vbnc vbnc b71 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_2_1 b72 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_2_2 vbnc vbnc b72 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_3_1 b73 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_3_2 vbnc vbnc b73 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_4_1 b74 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_4_2 vbnc vbnc b74 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_5_1 b75 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_5_2 vbnc vbnc b75 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_6_1 b76 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_6_2 vbnc vbnc b76 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_7_1 b77 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_7_2 vbnc vbnc b77 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_8_1 b78 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_8_2 vbnc vbnc b78 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_9_1 b79 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_9_2 vbnc vbnc b79 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_10_1 b710 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_10_2 vbnc vbnc b710 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_11_1 b711 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_11_2 vbnc vbnc b711 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_12_1 b712 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_12_2 vbnc vbnc b712 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_13_1 b713 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_13_2 vbnc vbnc b713 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_14_1 b714 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_14_2 vbnc vbnc b714 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_15_1 b715 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_15_2 vbnc vbnc b715 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_16_1 b716 vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7_16_2 vbnc vbnc b716 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode gate, 0.5 uA
xmb8_0_1 b80 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ five of the former 0.1 uA sink
xmb8_0_2 vbpc vbn b80 vss sky130_fd_pr__nfet_01v8 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmb8_1_1 b81 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmb8_1_2 vbpc vbn b81 vss sky130_fd_pr__nfet_01v8 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmb8_2_1 b82 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmb8_2_2 vbpc vbn b82 vss sky130_fd_pr__nfet_01v8 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmb8_3_1 b83 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmb8_3_2 vbpc vbn b83 vss sky130_fd_pr__nfet_01v8 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmb8_4_1 b84 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmb8_4_2 vbpc vbn b84 vss sky130_fd_pr__nfet_01v8 w=6.7 l=20 ad=1.943 as=1.943 pd=13.98 ps=13.98
xmb10_0_1 b100 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ five of the former diode, W/L 0.5/40 leaves the output sources about 0.35 V
xmb10_0_2 vbpc vbpc b100 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb10_1_1 b101 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb10_1_2 vbpc vbpc b101 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb10_2_1 b102 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb10_2_2 vbpc vbpc b102 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb10_3_1 b103 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb10_3_2 vbpc vbpc b103 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb10_4_1 b104 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb10_4_2 vbpc vbpc b104 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
cw_vbn vbn vss 80f
cw_vbp vbp vss 50f
cw_vbnc vbnc vss 30f
cw_vbpc vbpc vss 30f
.ends lpf_bias
