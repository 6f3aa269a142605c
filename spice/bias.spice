* Receiver bias: beta multiplier, start-up, output mirrors and vcm divider

.subckt bias vdd vss vcm ib_tia ib_servo ib_lpf ib_cmp

* beta multiplier, 1 uA a branch
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, weak inversion at 1 uA
xmn2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ eight times xmn1, long L against supply pull
xrs ns vss vss sky130_fd_pr__res_high_po w=0.35 l=74 $ about 70 kOhm sets 1 uA from nUT ln K
xmp3 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror, long L for output match
xmp4 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain sits at an NMOS VGS like the outputs

* start-up
* The pull-up is always on, so it is kept near 0.3 uA. Once vn rises, xms2 holds x low and xms3 is off.
xms1a x vss s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, four at the longest L
xms1b s1 vss s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1c s2 vss s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1d s3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 x vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the pull-up once vn is up
xms3 vp x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the PMOS gate low

* output mirrors
xmtia1 ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units, repeated for ratio match
xmtia2 ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtia3 ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtia4 ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtia5 ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmservo1 ib_servo vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units
xmservo2 ib_servo vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmservo3 ib_servo vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmservo4 ib_servo vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmservo5 ib_servo vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlpf ib_lpf vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
xmcmp ib_cmp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit

* vcm divider, about 1.5 uA
xrt1 vdd t1 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ four 150 kOhm segments a side
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrt4 t3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=160
xrb1 vcm b1 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrb4 b3 vss vss sky130_fd_pr__res_high_po w=0.35 l=160
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF decoupling

* estimated wire loads
cwvp vp vss 10f
cwvn vn vss 5f
cwx x vss 2f
cwvcm vcm vss 10f
cwtia ib_tia vss 10f
cwservo ib_servo vss 10f
cwlpf ib_lpf vss 10f
cwcmp ib_cmp vss 10f
.ends bias
