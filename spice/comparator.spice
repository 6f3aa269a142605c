* Clocked comparator: two resistor-loaded preamplifier stages, StrongARM latch, SR hold

.subckt comparator vdd vss in_p in_n clk en ib_cmp out

* tail mirror, 1 uA in, 2.5 uA to each stage
xnd1 ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide unit, low Vdsat for the tails at ss_cold
xnd2 ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt11 tail1s ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ five units
xnt12 tail1s ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt13 tail1s ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt14 tail1s ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt15 tail1s ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt21 tail2s ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ five units
xnt22 tail2s ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt23 tail2s ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt24 tail2s ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt25 tail2s ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preamp enable
* The preamplifiers draw their 5 uA only while a trim searches.
xnen1 tail1 en tail1s vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, 10 mV drop at 2.5 uA
xnen2 tail2 en tail2s vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first stage
* The pair sets the offset, so each side is two large devices in weak inversion (3200 um2).
xn1a1 d1n in_p tail1 vss sky130_fd_pr__nfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58 $ 0.1 mV offset sigma, low VGS for the tail at ss_cold
xn1a2 d1n in_p tail1 vss sky130_fd_pr__nfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58
xn1b1 d1p in_n tail1 vss sky130_fd_pr__nfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58
xn1b2 d1p in_n tail1 vss sky130_fd_pr__nfet_01v8 w=100 l=16 ad=29 as=29 pd=200.58 ps=200.58
xr1a1 vdd r1a vss sky130_fd_pr__res_high_po w=1 l=410 $ 400 kOhm a side, gain about 14
xr1a2 r1a r1b vss sky130_fd_pr__res_high_po w=1 l=410
xr1a3 r1b d1n vss sky130_fd_pr__res_high_po w=1 l=410
xr1b1 vdd r1c vss sky130_fd_pr__res_high_po w=1 l=410
xr1b2 r1c r1d vss sky130_fd_pr__res_high_po w=1 l=410
xr1b3 r1d d1p vss sky130_fd_pr__res_high_po w=1 l=410

* second stage
xn2a d2n d1p tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ offset divided by the first-stage gain
xn2b d2p d1n tail2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr2a1 vdd r2a vss sky130_fd_pr__res_high_po w=1 l=410 $ same loads as the first stage
xr2a2 r2a r2b vss sky130_fd_pr__res_high_po w=1 l=410
xr2a3 r2b d2n vss sky130_fd_pr__res_high_po w=1 l=410
xr2b1 vdd r2c vss sky130_fd_pr__res_high_po w=1 l=410
xr2b2 r2c r2d vss sky130_fd_pr__res_high_po w=1 l=410
xr2b3 r2d d2p vss sky130_fd_pr__res_high_po w=1 l=410

* clock gate, ck = clk and en
* With en low the latch rests in precharge and the hold latch keeps the last decision, so the
* comparator makes no kickback on the filter output while the receiver measures.
xnc1 ckb clk ne vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice the inverter width
xne1 ne en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpe1 ckb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* StrongARM latch, evaluates while ck is high
* The latch tail is a 1 uA source and each output carries 50 fF of MIM, so regeneration takes nanoseconds.
* A latch with a switch tail regenerates in picoseconds, which the nanosecond steps of a
* millisecond transient cannot follow, and it then hangs at its balance point and decides at random.
xnlt st ck sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail switch
xnls1 sl ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 1 uA latch current
xnls2 sl ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnia sp d2p st vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ longer L, latch offset under 4 mV before the preamp gain
xnib sn d2n st vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnla xp xn sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnlb xn xp sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpla xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplb xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr1 xp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr2 xn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr3 sp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr4 sn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcxp xp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, slows regeneration
xcxn xn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* latch buffers
* The SR latch hangs on inverters, so its state cannot couple back into xp and xn while they both droop at the start of a decision.
xnsa sb xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsa sb xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsb rb xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsb rb xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SR hold, NOR pair, q set by sb high
* q and qb carry 50 fF each so that the pair keeps its state in simulation. With wire load alone their
* charge is below chgtol, ngspice crosses the clock edge in 2 ns steps and can land the pair in the other state.
* While en is low the pair is held reset (q low, out low). A free pair has a balanced DC solution that
* an operating point can find, and there it draws about 50 uA until a clock edge moves it. The logic
* reads the comparator only while en is high, and samples the last decision on the edge that drops en.
xnen3 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enb inverter, minimum size
xpen3 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnqa q rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnqb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnqc q enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset while en is low
xpqc pq0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ third series pull-up, three times the inverter PMOS
xpqa pq rb pq0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpqb q qb pq vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xnba qb sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnbb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpba pqb sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpbb qb q pqb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xcq q vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, above chgtol so the step control sees the node
xcqb qb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output
xno out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpo out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* estimated wire loads
cwinp in_p vss 20f
cwinn in_n vss 20f
cwtail1 tail1 vss 20f
cwd1p d1p vss 10f
cwd1n d1n vss 10f
cwd2p d2p vss 5f
cwd2n d2n vss 5f
cwck ck vss 5f
cwxp xp vss 2f
cwxn xn vss 2f
cwsl sl vss 2f
cwsb sb vss 2f
cwrb rb vss 2f
cwq q vss 2f
cwqb qb vss 2f
cwenb enb vss 2f
cwout out vss 5f
.ends comparator
