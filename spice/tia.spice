* Fully differential two-stage Miller TIA with trimmed poly feedback and CMFB on fb

.subckt tia vdd vss in_p in_n tia_p tia_n fb_p fb_n vcm ib_tia gain_trim0 gain_trim1 gain_trim2 gain_trim3 gain_trim4

* bias
xmb ib_tia ib_tia vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA reference diode, long L for matching
xm5 tail ib_tia vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA input tail
xm8 tia_p ib_tia vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 30 uA output sink
xm9 tia_n ib_tia vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 30 uA output sink
xmc5 ctail ib_tia vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 5.5 uA, xm5 runs at a lower Vds than the reference and this keeps the ratio to xm3 at 4

* input pair
xm1 x_p in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low Vt keeps the tail saturated at vcm 0.81 V, area for flicker
xm2 x_n in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3 x_p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x the CMFB diode
xm4 x_n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x the CMFB diode

* output stage
xm6 tia_p x_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm about 400 uS puts p2 near 5 MHz
xm7 tia_n x_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm about 400 uS puts p2 near 5 MHz

* Miller compensation
xcc_p_0 z_p x_p sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5 $ four 32.5 um units, 65 x 65 in all
xcc_p_1 z_p x_p sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5
xcc_p_2 z_p x_p sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5
xcc_p_3 z_p x_p sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5
xrz_p tia_p z_p vss sky130_fd_pr__res_high_po w=1 l=20 $ 7.4 kOhm puts the zero near 4 MHz, above the crossover, for margin at ff_hot
xcc_n_0 z_n x_n sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5
xcc_n_1 z_n x_n sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5
xcc_n_2 z_n x_n sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5
xcc_n_3 z_n x_n sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5
xrz_n tia_n z_n vss sky130_fd_pr__res_high_po w=1 l=20

* CMFB on the far end of the probe
xra_p fb_p cms vss sky130_fd_pr__res_high_po w=0.35 l=100
xra_n fb_n cms vss sky130_fd_pr__res_high_po w=0.35 l=100
xmc1 cmc cms cs1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ senses the output average
xmc2 cmd vcm cs2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gate only on vcm
xrc1 cs1 ctail vss sky130_fd_pr__res_high_po w=0.35 l=29.21 $ 30 kOhm cuts the CM loop gain 3x, crossing below the output pole
xrc2 cs2 ctail vss sky130_fd_pr__res_high_po w=0.35 l=29.21
xmc3 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrors into xm3 and xm4
xmc4 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balances xmc3

* feedback, fb_n to in_p
xrb_p fb_n r5_p vss sky130_fd_pr__res_high_po w=1 l=95.85 $ sets code 14 at the 99.4 kOhm target at tt
xrs4_p r5_p r4_p vss sky130_fd_pr__res_high_po w=4 l=99.89
xrs3_p r4_p r3_p vss sky130_fd_pr__res_high_po w=4 l=49.38
xrs2_p r3_p r2_p vss sky130_fd_pr__res_high_po w=4 l=24.07
xrs1_p r2_p r1_p vss sky130_fd_pr__res_high_po w=4 l=11.40
xrs0_p r1_p in_p vss sky130_fd_pr__res_high_po w=4 l=5.07 $ 0.98 kOhm step, 1.25% of the gain at tt, after the switch
xcf_p_0 fb_n in_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ four 50 um units, 100 x 100 in all
xcf_p_1 fb_n in_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcf_p_2 fb_n in_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcf_p_3 fb_n in_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* feedback, fb_p to in_n
xrb_n fb_p r5_n vss sky130_fd_pr__res_high_po w=1 l=95.85
xrs4_n r5_n r4_n vss sky130_fd_pr__res_high_po w=4 l=99.89
xrs3_n r4_n r3_n vss sky130_fd_pr__res_high_po w=4 l=49.38
xrs2_n r3_n r2_n vss sky130_fd_pr__res_high_po w=4 l=24.07
xrs1_n r2_n r1_n vss sky130_fd_pr__res_high_po w=4 l=11.40
xrs0_n r1_n in_n vss sky130_fd_pr__res_high_po w=4 l=5.07
xcf_n_0 fb_p in_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcf_n_1 fb_p in_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcf_n_2 fb_p in_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcf_n_3 fb_p in_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* gain trim switches
* A high bit opens its switch and puts the segment in circuit. The switches sit near mid-rail, where both
* devices are weak at 1.62 V. Each bit halves the switch of the bit below, so the on-resistance that a closed
* switch leaves scales with its segment and the steps stay binary at every corner. Equal switches made the
* code 15 to 16 step 1.9% at tt and 2.2% at ss_cold. Bit 4 keeps W 10 and 20: a quarter of that left 27 C to
* -20 C and 1.62 V adding 4% to the gain at ss through the closed switches' resistance.
xi0n trim0_b gain_trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0p trim0_b gain_trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt0np r1_p trim0_b in_p vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xt0pp r1_p gain_trim0 in_p vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 ad=92.8 as=92.8 pd=640.58 ps=640.58
xt0nn r1_n trim0_b in_n vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xt0pn r1_n gain_trim0 in_n vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 ad=92.8 as=92.8 pd=640.58 ps=640.58
xi1n trim1_b gain_trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p trim1_b gain_trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1np r2_p trim1_b r1_p vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt1pp r2_p gain_trim1 r1_p vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xt1nn r2_n trim1_b r1_n vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt1pn r2_n gain_trim1 r1_n vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xi2n trim2_b gain_trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p trim2_b gain_trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2np r3_p trim2_b r2_p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt2pp r3_p gain_trim2 r2_p vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xt2nn r3_n trim2_b r2_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt2pn r3_n gain_trim2 r2_n vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xi3n trim3_b gain_trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p trim3_b gain_trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3np r4_p trim3_b r3_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt3pp r4_p gain_trim3 r3_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt3nn r4_n trim3_b r3_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt3pn r4_n gain_trim3 r3_n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xi4n trim4_b gain_trim4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4p trim4_b gain_trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4np r5_p trim4_b r4_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt4pp r5_p gain_trim4 r4_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt4nn r5_n trim4_b r4_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt4pn r5_n gain_trim4 r4_n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends tia
