* DC servo: low-gm integrator steering a degenerated sink pair under two PMOS sources

.subckt servo vdd vss in_p in_n sense_p sense_n ib_servo

* bias
* The reference and its large mirrors are degenerated, because their flicker noise reaches the tail and a steered pair turns a quarter of it into a difference.
xmb ib_servo ib_servo sb vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 uA reference diode
xrb sb vss vss sky130_fd_pr__res_high_po w=0.35 l=39.2 ; 40 kOhm, 0.2 V
xmbt tgate tgate bt_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; tail reference, degenerated like the tail
xrbt bt_s vss vss sky130_fd_pr__res_high_po w=0.35 l=19.15 ; 20 kOhm, 0.1 V
xmlegt tgate pgate tl_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 5 uA from the PMOS reference
xrlegt vdd tl_s vss sky130_fd_pr__res_high_po w=0.35 l=59.4 ; 60 kOhm
xmleg pgate ib_servo leg_s vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA into the PMOS diode
xrleg leg_s vss vss sky130_fd_pr__res_high_po w=0.35 l=79.5 ; 80 kOhm
xmpd pgate pgate pd_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS reference, same drop as the sources
xrpd vdd pd_s vss sky130_fd_pr__res_high_po w=0.35 l=119.75 ; 120 kOhm, 8x the source resistor

* input sources
* Sized from a 0.65x bias at ss_cold, so each stays above 12 uA.
xmps_p in_p pgate ps_p vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 20 uA, 8x the diode
xrps_p vdd ps_p vss sky130_fd_pr__res_high_po w=0.35 l=14.12 ; 15 kOhm, 0.3 V drop keeps its noise near 1 pA
xmps_n in_n pgate ps_n vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 20 uA, 8x the diode
xrps_n vdd ps_n vss sky130_fd_pr__res_high_po w=0.35 l=14.12 ; 15 kOhm

* steering pair and its tail
* The tail replicates both sources from the same bias, so at power-up nothing is left to flow through Rf.
xmst_p in_p int_p st_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; low Vt keeps the gates inside the integrator range
xrst_p st_p stail vss sky130_fd_pr__res_high_po w=0.35 l=9.09 ; 10 kOhm sets the pair to about 40 uS
xmst_n in_n int_n st_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrst_n st_n stail vss sky130_fd_pr__res_high_po w=0.35 l=9.09 ; 10 kOhm
* A steered pair splits its tail noise unequally, so the tail is degenerated to keep its noise and its reference noise out of the difference.
xmtail stail tgate tail_s vss sky130_fd_pr__nfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; 40 uA, 8x the tail reference
xrtail tail_s vss vss sky130_fd_pr__res_high_po w=1.4 l=9.57 ; 2.5 kOhm, 0.1 V

* cascode bias
* Both cascode gates sit about 0.13 V of weak-inversion overdrive away from the output devices, so the output range stays within 0.25 V of either rail at every corner.
xmlegc pcas ib_servo sb vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about 80 nA
xmpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 50x the density of the output cascode
xmpncas ncas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; copies the same current
xmncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 30x the density of the output cascode

* tail voltage reference
xmpr vref pgate pr_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA
xrpr vdd pr_s vss sky130_fd_pr__res_high_po w=0.35 l=119.75 ; 120 kOhm
xrt vref vss vss sky130_fd_pr__res_high_po w=0.35 l=119.75 ; 0.3 V, the tail node sits a little above it

* integrator input stage
xmot otail ib_servo ot_s vss sky130_fd_pr__nfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; 2 uA
xrot ot_s vss vss sky130_fd_pr__res_high_po w=0.35 l=99.63 ; 100 kOhm
xmi_p da_p sense_p oi_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion at 1 uA
xroi_p oi_p otail vss sky130_fd_pr__res_high_po w=0.35 l=99.63 ; 100 kOhm degeneration, Gm near 3.7 uS
xmi_n da_n sense_n oi_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion at 1 uA
xroi_n oi_n otail vss sky130_fd_pr__res_high_po w=0.35 l=99.63 ; 100 kOhm

* current division
* The output branches run near 75 pA, so the integrator adds little noise at the inputs.
xmpa_p da_p da_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 ; divides by 200
xmpb_p db_p da_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the narrow device runs about 3x its W/L share
xmna_p db_p db_p vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; divides by 100
xmno_p nk_p db_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; near 75 pA, long L for output resistance
xmnk_p int_n ncas nk_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode, the DC gain sets the residual
xmpa_n da_n da_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 ; divides by 200
xmpb_n db_n da_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the narrow device runs about 3x its W/L share
xmna_n db_n db_n vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; divides by 100
xmno_n nk_n db_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; near 75 pA
xmnk_n int_p ncas nk_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode

* integrating capacitor
* Floating between the outputs, so the common mode has only small parasitics and settles in milliseconds.
xci1 int_p int_n sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xci2 int_p int_n sky130_fd_pr__cap_mim_m3_2 w=100 l=100

* common-mode loop on the pair tail
xmct ct pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 160 nA, so the common mode can outpull a saturated difference stage
xmc1 cma stail ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low Vt for gates near 0.3 V
xmc2 vss vref ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc1 cma cma vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; divides by 20
xmnc2 cmb cma vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpc1 cmb cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=62.5 l=20 ad=18.125 as=18.125 pd=125.58 ps=125.58 ; divides by 125
xmcm_p pk_p cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; near 75 pA
xmpk_p int_p pcas pk_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode
xmcm_n pk_n cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; near 75 pA
xmpk_n int_n pcas pk_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode

* estimated wire loads
cw_inp in_p vss 100f
cw_inn in_n vss 100f
cw_intp int_p vss 50f
cw_intn int_n vss 50f
cw_stail stail vss 20f
cw_dbp db_p vss 10f
cw_dbn db_n vss 10f
cw_cmb cmb vss 10f
.ends servo
