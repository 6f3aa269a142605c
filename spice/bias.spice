* Receiver bias: beta multiplier, start-up, output mirrors and vcm divider

.subckt bias vdd vss vcm ib_tia ib_servo ib_lpf ib_cmp

* beta multiplier, 4 uA a branch
* The servo's sink tail copies ib_servo eight times, and with DC on the inputs part of that copy
* reaches the TIA input as noise. Four units a branch at W 16 L 16 keep the core's flicker and
* resistor noise under 1 pA/rtHz at the input.
xmn1a vn vn vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit, weak inversion at 1 uA
xmn1b vn vn vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn1c vn vn vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn1d vn vn vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn2a vp vn ns vss sky130_fd_pr__nfet_01v8 w=256 l=16 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ eight times a xmn1 unit, long L against supply pull
xmn2b vp vn ns vss sky130_fd_pr__nfet_01v8 w=256 l=16 ad=74.24 as=74.24 pd=512.58 ps=512.58
xmn2c vp vn ns vss sky130_fd_pr__nfet_01v8 w=256 l=16 ad=74.24 as=74.24 pd=512.58 ps=512.58
xmn2d vp vn ns vss sky130_fd_pr__nfet_01v8 w=256 l=16 ad=74.24 as=74.24 pd=512.58 ps=512.58
xrs ns vss vss sky130_fd_pr__res_high_po w=0.35 l=17.6 $ about 18 kOhm sets 4 uA from nUT ln K
xmp3a vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit, the outputs' size
xmp3b vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3c vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3d vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4a vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drain sits at an NMOS VGS like the outputs
xmp4b vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4c vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4d vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
* The pull-up is always on, so it is kept near 0.3 uA. Once vn rises, xms2 holds x low and xms3 is off.
xms1a x vss s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, four at the longest L
xms1b s1 vss s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1c s2 vss s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1d s3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 x vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the pull-up once vn is up
xms3 vp x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the PMOS gate low

* output mirrors
xmtia1 ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ five units, repeated for ratio match
xmtia2 ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtia3 ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtia4 ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtia5 ib_tia vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmservo1 ib_servo vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ five units
xmservo2 ib_servo vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmservo3 ib_servo vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmservo4 ib_servo vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmservo5 ib_servo vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlpf1 ib_lpf vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units, the filter's reference diode has four stacks
xmlpf2 ib_lpf vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlpf3 ib_lpf vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlpf4 ib_lpf vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcmp ib_cmp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit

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
