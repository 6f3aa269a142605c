* DC servo: low-gm integrator steering a degenerated sink pair under two PMOS sources

.subckt servo vdd vss in_p in_n sense_p sense_n ib_servo

* bias
xmb ib_servo ib_servo sb vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 5 uA, area for flicker, its noise reaches the tail
xrb sb vss vss sky130_fd_pr__res_high_po w=0.35 l=29.1 $ 30 kOhm, 0.15 V
xmleg pgate ib_servo leg_s vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 uA into the PMOS diode
xrleg leg_s vss vss sky130_fd_pr__res_high_po w=0.35 l=59 $ 60 kOhm
xmpd pgate pgate pd_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS reference, same drop as the sources
xrpd vdd pd_s vss sky130_fd_pr__res_high_po w=0.35 l=119.75 $ 120 kOhm, 9x the source resistor

* input sources
* The sources carry 9/8 of the pair tail, and the 5 uA left over at tt flows out through the feedback
* resistors. This lifts the TIA inputs about 0.1 V above vcm, which keeps the steering pair saturated
* at 1.62 V and 85 C.
xmps_p in_p pgate ps_p vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 22.5 uA, 9x the diode, 17.7 uA at ss_cold bias
xrps_p vdd ps_p vss sky130_fd_pr__res_high_po w=0.35 l=12.44 $ 13.3 kOhm, 0.3 V leaves xmleg 0.16 V at ss_cold
xmps_n in_n pgate ps_n vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 22.5 uA, 9x the diode
xrps_n vdd ps_n vss sky130_fd_pr__res_high_po w=0.35 l=12.44 $ 13.3 kOhm

* steering pair and its tail
* With DC on the inputs the pair runs unequal currents and passes part of any tail noise on as a difference.
* The tail therefore mirrors ib_servo directly. Taken from the PMOS reference, it carried that reference's noise,
* which the two sources only see in common mode.
xmst_p in_p int_p st_p vss sky130_fd_pr__nfet_01v8_lvt w=128 l=3 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ W/L 43 lowers int_p, area for flicker
xrst_p st_p stail vss sky130_fd_pr__res_high_po w=0.35 l=9.09 $ 10 kOhm sets the pair to about 40 uS
xmst_n in_n int_n st_n vss sky130_fd_pr__nfet_01v8_lvt w=128 l=3 ad=37.12 as=37.12 pd=256.58 ps=256.58
xrst_n st_n stail vss sky130_fd_pr__res_high_po w=0.35 l=9.09 $ 10 kOhm
xmtail stail ib_servo tail_s vss sky130_fd_pr__nfet_01v8 w=256 l=4 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 40 uA, 8x xmb, vdsat 70 mV at ss_cold
xrtail1 tail_s vss vss sky130_fd_pr__res_high_po w=0.35 l=29.1 $ eight xrb units, so the ratio holds at every corner
xrtail2 tail_s vss vss sky130_fd_pr__res_high_po w=0.35 l=29.1
xrtail3 tail_s vss vss sky130_fd_pr__res_high_po w=0.35 l=29.1
xrtail4 tail_s vss vss sky130_fd_pr__res_high_po w=0.35 l=29.1
xrtail5 tail_s vss vss sky130_fd_pr__res_high_po w=0.35 l=29.1
xrtail6 tail_s vss vss sky130_fd_pr__res_high_po w=0.35 l=29.1
xrtail7 tail_s vss vss sky130_fd_pr__res_high_po w=0.35 l=29.1
xrtail8 tail_s vss vss sky130_fd_pr__res_high_po w=0.35 l=29.1

* cascode bias
* Both cascode gates sit about 0.13 V of weak-inversion overdrive away from the output devices, so the output range stays within 0.25 V of either rail at every corner.
xmlegc pcas ib_servo sb vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 80 nA
xmpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50x the density of the output cascode
xmpncas ncas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copies the same current
xmncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30x the density of the output cascode

* tail voltage reference
xmpr vref pgate pr_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
xrpr vdd pr_s vss sky130_fd_pr__res_high_po w=0.35 l=119.75 $ 120 kOhm
xrt vref vss vss sky130_fd_pr__res_high_po w=0.35 l=103 $ 0.26 V, sets the pair tail and with it the top of int_p

* integrator input stage
xmot otail ib_servo ot_s vss sky130_fd_pr__nfet_01v8 w=12.8 l=4 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 2 uA
xrot ot_s vss vss sky130_fd_pr__res_high_po w=0.35 l=74 $ 75 kOhm
xmi_p da_p sense_p oi_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 1 uA
xroi_p oi_p otail vss sky130_fd_pr__res_high_po w=0.35 l=99.63 $ 100 kOhm degeneration, Gm near 3.7 uS
xmi_n da_n sense_n oi_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 1 uA
xroi_n oi_n otail vss sky130_fd_pr__res_high_po w=0.35 l=99.63 $ 100 kOhm

* current division
* The output branches run near 100 pA and their shot noise sets the integrator share of the input noise.
xmpa_p da_p da_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ divides by 200
xmpb_p db_p da_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the narrow device runs about 3x its W/L share
xmna_p db_p db_p vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ divides by 100
xmno_p nk_p db_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L for output resistance
xmnk_p int_n ncas nk_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode, the DC gain sets the residual
xmpa_n da_n da_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ divides by 200
xmpb_n db_n da_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the narrow device runs about 3x its W/L share
xmna_n db_n db_n vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ divides by 100
xmno_n nk_n db_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L for output resistance
xmnk_n int_p ncas nk_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode

* integrating capacitor
* Floating between the outputs, so the common mode has only small parasitics and settles in milliseconds.
* The m3_2 units sit on the m3_1 units and share their met4 (int_p), so xci2 has int_n on top.
xci1_0 int_p int_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ four 50 um units, 100 x 100 in all
xci1_1 int_p int_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci1_2 int_p int_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci1_3 int_p int_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xci2_0 int_n int_p sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xci2_1 int_n int_p sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xci2_2 int_n int_p sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xci2_3 int_n int_p sky130_fd_pr__cap_mim_m3_2 w=50 l=50

* The common mode of int_p and int_n swings far more than the difference, and the unequal pair
* turns part of that swing into a difference. A small cap to vss on each side holds it down.
xccm_p int_p vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xccm_n int_n vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* common-mode loop on the pair tail
xmct ct pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 160 nA, so the common mode can outpull a saturated difference stage
xmc1 cma stail ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt for gates near 0.3 V
xmc2 vss vref ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc1 cma cma vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ divides by 20
xmnc2 cmb cma vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpc1 cmb cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=62.5 l=20 ad=18.125 as=18.125 pd=125.58 ps=125.58 $ divides by 125
xmcm_p pk_p cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near 100 pA
xmpk_p int_p pcas pk_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode
xmcm_n pk_n cmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near 100 pA
xmpk_n int_n pcas pk_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode

.ends servo
