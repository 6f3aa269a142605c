Design failures
===============

Each entry is a failure met while designing a block, with its cause and the fix now in the design.

Bias
----

Start-up pull-up outside the model
   A PMOS of W 0.42 and L 20 fails the model's parameter check at ss (negative Pclm), and L 100 is
   beyond the model's 20 um length range. The pull-up is now four W 1, L 20 devices in series.

Beta multiplier current and mirror ratio off
   The first core ran at 2.75 uA a unit, and a W 20 output mirror gave 4.1:1 instead of 5:1 because
   it falls in another model size bin than W 4. The resistor was lengthened, the NMOS pair widened
   for weak inversion, and every output is made of repeated W 4 units.

Start-up bench could not compare
   In the control block ``>`` was read as output redirection, and vectors of the operating point
   were gone after the transient. The bench uses ``gt``/``lt`` and keeps the operating-point current
   in a ``set`` variable.

Mixer
-----

Standard-Vt switches too resistive at ss_cold
   Standard-Vt transmission gates measured 418 kOhm at mid-rail at ss_cold, with both devices near
   threshold at 0.81 V. Low-Vt NMOS 2/0.15 and PMOS 4/0.35 switches bring the worst case to 6.1 kOhm.

Comparator
----------

Hold latch repeated the old decision
   A NAND SR latch driven straight from the StrongARM outputs coupled its previous state back into
   them while both drooped, so it repeated the old decision against a 120 mV input. Inverters now
   separate the StrongARM from a NOR SR latch.

StrongARM stuck at balance in simulation
   With a switch tail the latch regenerates in picoseconds, which the simulator's nanosecond steps
   cannot follow, so it hung at its balance point and decided at random. The tail is now a 1 uA
   current source and each output carries 50 fF of MIM.

Comparator cost in long transients
   Latching at every reference edge doubled the cost of a whole-receiver transient, and a faster
   latch could not be followed at nanosecond steps. The clock was first gated with dac_half, so the
   comparator was clocked only while a trim searched. It still decided on all 384 reference edges of
   a search, for six decisions read, so the logic now drives an enable of its own (cmp_en) that is
   high only for the last two reference periods of each bit.

Hold latch flipped by the simulator
   In the whole receiver the trim held a code one step off, because the comparator read high at
   -0.95 mV. The SR hold latch's q and qb carried only 2 fF, below ngspice's chgtol, so the step
   control crossed the clock edge in 2 ns steps and landed the pair in the other state with no
   input. Each of q and qb now carries 50 fF of MIM.

Hold latch balanced at the operating point
   With en low the comparator is never clocked, and the free NOR pair has a balanced DC solution
   that the receiver's operating point can find. There it drew about 50 uA (217.6 uA at tt against
   167.8 uA resolved) until a numerical kick moved it; a run with a smooth reference kept it there
   for 20 ms. The pair is now held reset (q low, cmp_out low) while en is low, which leaves it one
   DC solution; the logic reads the comparator only while en is high.

TIA and servo
-------------

Standard-Vt PMOS without headroom
   A pfet_01v8 at L 2 needs about 1.25 V of VSG for 1 uA a square at tt (1.32 V at ss_cold), which
   leaves nothing at 1.62 V. Every analog PMOS of the core is pfet_01v8_lvt.

Narrow long devices fail the model check
   nfet_01v8 of W 0.42 and L 20 is fatal at ss (Pclm not positive). Narrow devices use W 0.5.

Servo locked up at power-up
   The integrator common mode stuck low, the pair tail starved and the TIA inputs sat at
   vcm + 0.4 V, because the most the integrator's CMFB could source only equalled the saturated
   differential sink. The CMFB tail is now 160 nA, several times the output-branch current.

Weak-inversion mirror ratios off by 3 to 5
   Mirrors between W 0.5 and wide devices missed their design currents in weak inversion. The
   ratios were set by simulation, and the CMFB range was widened to absorb what is left.

Integrator gain too low
   The lvt PMOS output devices changed current by 13 to 24% over 0.33 V, which left 40 to 85 mV
   at the TIA output. Weak-inversion cascodes biased about 0.13 V from the output devices bring
   the residual to 1 to 3 mV.

TIA common-mode loop at 34 degrees
   The CM loop crossed at 2.6 MHz. A 30 kOhm degeneration in the CMFB pair brings the CM margin to
   72 to 86 degrees.

TIA output common mode 77 mV off
   The CMFB tail did not match the ratio of the output stage. Widening it to 5.5 uA brings the
   error under 11 mV.

Input noise of 7.2 pA/rtHz
   Flicker from the reference legs reached the pair's tail, and an unequal pair turns a part of
   its tail noise into a difference. The tail now mirrors ib_servo straight through a degenerated
   replica, the pair is W 128 L 3, and 1 pF on each integrator output limits the common-mode swing
   that the unequal pair converts. Noise is 1.6 to 2.4 pA/rtHz over the corners.

Gate RC filter too small to matter
   An RC of 240 kOhm and 10 pF on the tail gates is 2.4 us, far from a pole below 1 kHz. It was
   dropped in favour of the mirror above.

More source degeneration starved the reference
   0.45 V of source degeneration left the PMOS reference leg in triode at ss_cold (VDS 28 mV).
   The sources keep 0.3 V.

Tail to source ratio drifted with width
   A single wide tail resistor drifted 2 to 4% against the sources over the corners because of the
   res_high_po narrow-width correction. The tail resistor is eight repeated units of the sources'
   width.

Pair of L 4 broke the receiver's operating point
   With a W 128 L 4 pair the receiver's DC operating point stopped converging. L 3 converges, at a
   cost of 0.04 pA/rtHz.

Input noise of 5.5 to 7.1 pA/rtHz with the real bias
   Biased from the beta multiplier instead of ideal 5 uA sources, the core read 5.52, 7.08 and
   4.70 pA/rtHz at tt, ss_cold and ff_hot. With DC on the inputs the steering pair splits its
   tail unequally, so part of the tail's noise reaches the TIA input, and the tail copies
   ib_servo eight times. At ss_cold the beta multiplier's NMOS and PMOS units gave 4.3 and
   4.5 pA/rtHz of it and its resistor 1.1. The beta multiplier now runs four units of W 16, L 16
   a branch at 4 uA, and the output mirrors are units of the same size, so the core's flicker and
   resistor noise fall by about four. The noise reads 2.20, 2.28 and 2.57 pA/rtHz with the unit
   currents within 1.3% of the old ones; the bias now starts in 12 to 17 us instead of 10.

Servo corner judged at 10 uA only
   At 0 uA the steering pair is balanced, its transconductance is highest and so is the servo's
   corner: 2.71, 1.55 and 4.51 Hz at tt, ss_cold and ff_hot against 2.59, 1.41 and 4.41 Hz at
   10 uA. servo_loop runs both and its corner_hz is the higher one.

Gain steps uneven from the trim switches
   Every gain trim switch was the same size, so a closed switch left about the same on-resistance
   in each segment, however short. At 27 C and 1.8 V the bits read 0.83, 1.80, 3.75, 7.68 and
   15.53 kOhm at tt, so the code 15 to 16 step was 1.9% of the gain and code 0 to 1 was 1.1%. The
   switch resistance also moves with the MOS corner and the poly with the resistor corner, which
   took the carry step to 2.2% at ss_cold. Lengths alone, fitted at the three corners, left the
   steps at 1.01 to 1.49%, with no margin at ss_cold or ff_hot. Each bit's switch is now half the
   width of the one below, so the on-resistance scales with the segment and the steps stay binary,
   and the segments were refitted.

Narrow trim switches made the gain follow the supply
   The first scaled switches kept W 40 and 80 for bit 0, so bit 4 had W 2.5 and 5. Near mid-rail at
   1.62 V both of its devices are weak, and at ss the closed switches at code 4 added about 1.5 kOhm
   a side from 27 C and 1.8 V to -20 C and 1.62 V. The receiver's gain at ss_cold rose 2.9% above
   its trimmed value (101.7 kOhm) where the equal switches had let it fall 1.2%, and at ss, 85 C and
   1.62 V a code 4 part rose 5.3% against 3.7%. The switches were made four times wider (bit 0 W 160
   and 320, bit 4 W 10 and 20), and the segments were refitted to 5.07 to 99.89 um with the base
   string at 95.85 um. The code 4 transimpedance at ss now moves by -0.4% to -20 C and 1.62 V and by
   +3.9% to 85 C and 1.62 V (schematic, gain-search deck), against -1.2% and +3.7% with the equal
   switches.

Filter
------

Filter bias slow with its real loads
   Started with the filter, comparator and core as its loads, the filter's own bias took 95 to
   295 us to settle within 2% (vbn, vbp, vbnc and vbpc), and vbn had not settled after 300 us at
   the ss_rclow_cold crossing. References of 50 nA to 1 uA charged the 20 tail gates, the 60 CMFB
   tail gates and the cascode gates, and the filter's own common-mode start-up pulled them again
   later. The references now run 0.5 to 4 uA in repeated units of the earlier density, so the gate
   voltages are those of before.

NMOS cascode gate knocked out of its band
   At 0.5 uA vbnc left its band again at 120 to 191 us, because once mid passes about 0.62 V the
   CMFB sinks turn on and the cascode sources of the mid units jump by 0.3 V within 3 us. The vbnc
   branch runs 2 uA. Its first version, W 5 sources into twenty W 1 stacks, dropped vbnc by 16 mV
   and the unit gain from 3024 to 2010 (narrow-width effect); seventeen stacks leave it 1.3 to
   3.6 mV above its earlier value and the unit gain at 3118.

DAC gate node slow
   The 48 DAC unit gates (about 20 pF) hung on a diode at 35 nA, a time constant near 20 us, and
   vbd reached its band only after 130 to 160 us. Four diodes at four times the current still took
   87 us at ss_cold, since the diodes' own gates load the node. A follower now drives vbd from the
   reference's drain. With 0.13 or 0.4 pF on that drain the loop went into a limit cycle; 1 pF
   holds it, and a start-up kick of 0.2 uA that turns off once vbd is up brings vbd to its band in
   27 to 42 us over the corners and crossings.

Start-up bench read trapezoidal ringing as unsettled
   At ss_cold the servo's sense current alternated between 3.73 and 4.20 uA from one time step to
   the next while every node held steady, and the bench reported 1000 us. The bench integrates
   with Gear.

Standard PMOS diodes put the input pair in triode
   A long pfet_01v8 diode needs about 1.2 V at 0.6 uA. The loads and outputs are lvt PMOS.

No model for long devices
   Devices longer than 20 um have no model bin. Long devices are series stacks of L 20.

Unit gain read low in the bench
   A 1e15 H DC-feedback inductor loaded the 1 TOhm output at 1 uHz and read a gain of 136 to 297.
   The bench uses 1e21 H.

CM phase margin of 10 degrees between the integrators
   Three CMFB loops in parallel with the sink gates put a pole near 80 kHz. Small CMFB pairs and
   MIM from each output to ground give 59 to 72 degrees.

Untrimmed offset of 12 mV sigma
   Every error of an output branch current reaches the input multiplied by about I/Gm, or 1 V, and
   the 21 nA branches were set by small lvt mirrors. Larger tails, loads, sources and sinks run in
   strong inversion bring the output sigma to 4.7 mV at tt over 32 seeds.

DAC step rose after the bias mirrors were rebuilt
   The PMOS reference moved from 169 to 202 nA once the short-length ratio error was gone, and the
   step read 2.31 mV. The DAC reference is W 1.56, for 2.04 mV.

f0 fell to 27.9 Hz
   Unit Gm dropped 4% and the CM caps add to the filter's capacitance. The output sources went from
   W 4.8 to W 5.2.

Whole-receiver transients over 2 CPU minutes
   Five matched units of 93 devices made the filter two thirds of the receiver's devices, and a
   150 ms transient took 93 to 117 CPU seconds on a quiet machine (`signoff sim` of the receiver at
   tt and ff_hot, 2026-12-23) and up to 427 in an earlier loaded sign-off run. At DC the second
   integrator and the damping unit balance on the out node only by moving the mid node, so their
   offset and low-frequency noise never reach the output: they are now a small unit of 39 devices
   (lpf_ota_small) with the matched unit's input pair, degeneration, tails and mirror ratio. The
   transients take 76 to 85 CPU seconds at the three corners; f0 moved from 29.6 to 29.9 Hz and Q
   from 0.735 to 0.726 at tt.

Small unit's output common mode 17 mV high
   The small unit's first CMFB diode, W 1.09 L 20 against sinks of W 1 L 80, copied 0.20 instead of
   0.23, and a wider diode at the sinks' length copied less still (narrow-width effect). A W 1 L 20
   diode copies 0.228 and leaves the out node 2 mV from vcm.

Common mode lost at full scale
   At full scale each filter node swings about 0.25 V from vcm, but each unit's CMFB pairs, in weak
   inversion on 100 nA tails, were linear over a few tens of millivolts. With one output high and
   the other low both pairs saturated and the CM loop gain collapsed. The output CM rose with the
   signal (158.3 mV at 0.5 V out at ss_cold), the whole receiver at 5 uA read 7% above five times
   its 1 uA output at ss_cold, and the model's linearity read 11.66% there. Each pair now has split
   tails of about 57 nA (W 4.2, L 60) with 8.2 MOhm of res_high_po between its sources, and W 20 L
   0.5 inputs that leave the tails headroom at 1.62 V. It holds the CM within 7.5, 0.4 and -2.7 mV
   at full scale at ss_cold, tt and ff_hot, brings the model's linearity to 0.15, 0.11 and 0.11%,
   raises the CM phase margin to 83 to 89 degrees and lets the ss_cold_hv decks converge
   (``signoff sim`` of model and lpf_loop into build/cmfb_*, an earlier session's runs). It was
   taken out once, because the sign-off of the commit that brought it in missed the offset row at
   ff_hot; that miss came from the comparator's sampling (Comparator read while it decides), not
   from the filter, and the CMFB is back.

Offset step followed the bias
   The DAC reference was a copy of the filter's PMOS bias, so the step followed the beta
   multiplier's current from 1.47 mV at ss_cold to 2.83 mV at ff_hot, and at ff_hot half a step
   alone took 1.41 mV of the 2 mV trimmed offset. About three quarters of the reference now comes
   from the VGS of a weak-inversion NMOS across res_high_po, which falls where the bias rises.
   With the gate follower of the entry below, lpf_gain reads 1.82, 2.00 and 2.10 mV at ss_cold, tt
   and ff_hot, and 1.72 to 2.27 mV at six of the seven crossings; the ss_rclow_cold run timed out on
   a loaded machine and has no figure. A first 1:10 mirror of W 10 against W 1 copied 3.5 times too much (narrow-width
   effect), so the divider is four W 2 units in parallel against four in series. With standard-Vt
   PMOS in that mirror the follower had 60 mV across it at ss_cold, so the mirror is lvt.

Filter probes lost with the sense ports
   Once mid_p and mid_n became ports of lpf, the node ``xreceiver.xlpf.mid_p`` no longer existed,
   and ngspice stopped on the trim decks' .nodeset lines. The decks now name ``xreceiver.mid_p``.

Out loop of the filter starts near -180 degrees
   Broken at the sense ports, the out loop's return ratio is -106 at DC and rises to -90 degrees,
   because the damping unit's inputs are its own outputs and a rise of their common mode raises
   its output current a little. That is one open-loop pole in the right half-plane, and the first
   guard of lpf_loop printed a failing margin for it. Holding the damping unit's input common mode
   in a scratch copy gave +10907 and an 89.5 degree margin at 1.26 kHz, so the loop is stable. The
   deck accepts a start between -180 and 90 degrees, reads the least margin over all crossings and
   wraps it into -180 to 180 degrees, so a loop of the wrong sign still fails.

Core layout
-----------

Diffusion too far from its tap
   xmpc1, drawn as one unit of two 31.25 um fingers, left the middle of its p-diffusion more than
   15 um from the n-tap ring (Magic LU.3). It is now two units of 15.6 um fingers.

Series resistors compared by their summed length
   The first layout split long resistors into segments and shortened them to make up for the
   model's extra heads (about 720 Ohm at W 0.35, 300 at W 1, 83 at W 4). LVS merges series
   resistors and compares their summed length within 1%, so 18.83 um drawn failed against 20. Each
   resistor is now one straight column at its full length, and series resistors meet head to head
   in metal, so the extracted resistance equals the schematic's.

Wire loads refused by LVS
   The estimated wire loads are ideal capacitors, which LVS refuses. They were removed from the
   core's schematics once the layout matched, and every bench that holds the core now simulates
   its extraction.

Stacked MIM capacitors
   via3 may not touch cap2m (Magic cap2m.8) and other met3 or met4 must stay 1.34 um from capm or
   cap2m (capm.11, cap2m.11). The m3_2 units are shifted 3 um off the m3_1 via3 strip, and the
   capacitor pins sit 1.5 um clear. The stacked pair shares met4, so xci2 is written with int_n
   first and both capacitors have int_p on met4.

Extracted core slowed the whole receiver
   The first drawn core split its devices into narrow fingers (the 80 um trim switches into eight),
   and the extraction held 317 transistors against 100 in the schematic. A 150 ms receiver
   transient at tt took 142 CPU seconds against 83 for the schematic, with 4694 equations against
   3454 (`rusage` of the in_phase deck, machine shared with other runs). Fingers are now at most
   about 20 um wide and the extraction holds 188 transistors (4049 equations). The three
   transients of one receiver bench run at tt took 111 to 131 CPU seconds, and the in_phase deck
   run again with `rusage` took 137, both on the shared machine. Of that run's transient analysis
   64% is device evaluation and 17% LU factorisation, over 13,400 time points and 39,300
   iterations.

Benches
-------

Figures read from meas lines
   meas prints ``name = value`` lines, which the sign-off reads as figures. The benches send
   meas output to /dev/null or compute the crossings in the control block.

Noise vectors in V/rtHz
   ngspice reports noise densities as root values unless ``set sqrnoise`` is on, so the first
   noise figures were wrong by the square. The noise bench sets it before ``.noise``.

Trim start lost in the synchroniser
   The offset-trim bench raised trim_start on a reference edge, and the logic bridges passed an
   unknown level during each input's swing, so the synchroniser held X and never saw the edge. The
   bridges now have one threshold and the start rises between reference edges.

Coarser time steps read the gain low
   A 150 ms receiver transient with 50 us steps at most read 98.13 mV where 20 us steps read
   98.79 mV, and 100 us steps 95.98 mV (tt). The trapezoidal integration of the rectified tone
   into the filter loses about (pi h f)^2 / 3 of it; 20 us steps leave 0.13%. The receiver bench
   keeps 20 us.

Receiver transients still near 2 CPU minutes under load
   With the small filter units a 150 ms transient took 76 to 85 CPU seconds alone but 107 to 124
   in the clean-clone sign-off run, where eight runs share the machine (2026-12-23, commit
   dcd7ec9). Each reference edge cost about 24 time points and four steps rejected by the
   truncation-error test, and nodes resting near 0 V took extra Newton iterations. The long
   transients converge to 10 uV instead of 1 uV, and the receiver's transients, where the
   comparator is idle, use trtol 14; a 150 ms run at tt takes 36% fewer iterations and its
   figures agree with the defaults' to 0.3 uV (benches/receiver.py and lockin/decks.py give the
   comparison).

A transient ran without .spiceinit
   In the clean-clone sign-off run of 94a7592 the inverted transient at ss_cold logged 'No
   compatibility mode selected' and took 160.6 CPU seconds against 86.7 and 88.5 for its two
   siblings. Each run started side by side rewrote the folder's .spiceinit, and this one read it
   while it was empty, so it ran without the kit's compatibility mode and on several threads. The
   file is now replaced whole and only when it differs, and a log without the compatibility mode
   voids the run.

Offset trim held the wrong code with a looser step control
   With trtol 14 in the trim deck too, a trim at tt held code 15 for an untrimmed offset of
   +0.02 mV (1.96 mV trimmed). The comparator's regeneration was followed too coarsely, and it read
   the +1 mV of the half step as negative. The trim deck keeps trtol 7.

Comparator read while it decides
   The trim logic sampled comp on the same rising edge of ref that starts the comparator's decision.
   While the StrongARM latch regenerates, its output stage passes through the other state for about
   25 ns, starting about 5 ns into the 10 ns edge, so the logic's sample raced it. With the servo
   sources lifted (Steering pair in triode at 1.62 V and 85 C) the race went the wrong way at ff_hot
   on the last bit: the filter read -1.34 mV with the half step on, the comparator's output rose at
   4.9 ns and settled low at 27 ns, and the logic, seeing ref cross its threshold at 5.0 ns, kept
   bit 0. The trim held code 17 and left -2.88 mV (a copy of the trim deck that also wrote the
   comparator, the reference and the codes, run with the sources lifted and the degenerated CMFB).
   The held code 15 of the looser step control above may have been the same race. The logic now
   takes comp into its own register on the falling edge of ref, half a period after the decision
   starts, and uses it on the next rising edge. With that change, the lifted sources and the
   degenerated CMFB, offset_trim holds code 16 at tt, ss_cold and ff_hot and leaves -0.017, -0.005
   and -0.055 mV (``signoff sim ... offset_trim --samples 0`` into build/ot_fix_CORNER). The flow's
   slow setup slack fell from 10.72 to 3.01 ns (trim_flow into build/flow_fix): comp now reaches its
   register in half of the 20 ns clock that the flow is timed at, after the 6 ns given to the logic
   outside.

Offset-trim runs lost to the logic co-simulation
   Two of nine runs of the offset_trim bench at tt failed (2026-12-23, after the filter's small
   units). With the logic in d_cosim ngspice solves the operating point with its Sparse solver
   between event passes; for seed 8 gmin and source stepping failed and the transient operating
   point left the TIA saturated (inputs at 1.44 V). The same circuit with static logic outputs
   converges, so the bench now solves that first and starts the trim deck from its node voltages.
   For seed 6 ngspice rejected a step just after the logic had answered a reference edge, and the
   Icarus shim reported a time reversal, since d_cosim cannot step the logic back. The logic now
   has 10 ns from clock to output, so its outputs go straight out on the nanosecond steps around
   the edge.

Gain-trim search hung on operating points
   The whole receiver's operating point needed true gmin stepping, about a minute each, and one of
   the codes fell back to a transient operating point. The core's transimpedance and the filter's
   DC gain are now found in two small decks.

Block benches biased by ideal sources
   The core benches took ideal 5 uA currents and an ideal vcm, the filter benches 1 uA, and the
   core was loaded by 2 pF. The beta multiplier gives 4.0 uA at ss_cold and 6.6 uA at ff_hot, so
   the benches missed the corner's bias, and the noise with it (previous entry). Every block
   bench now takes its bias from the bias block, and the core benches share one fixture
   (benches/core_fixture.sp) with the mixer and the filter as the core's load. The TIA margin
   reads 75.0, 79.1 and 71.3 degrees at tt, ss_cold and ff_hot instead of 74.4, 83.4 and 66.3.

Receiver transients without their DC
   The photodiode source was written ``dc 1e-05 sin(0 1e-06 1000.0)``. A transient takes the
   source's function and ignores its DC value, so the 10 uA was present only in the operating
   point: the in_phase and no_dc runs at tt were byte-identical, dc_shift_pct printed 0 and the
   TIA output DC read 0.035 mV with nothing to reject. The DC is now the sine's offset, a 0 V
   source in series reads the current that the run applied, and the bench fails unless its mean
   is within 1% of the request (tests/test_demod.py holds a run without DC to that). With the DC
   present the TIA output holds 1.10 mV at the start and settles to 1.31 mV with a 62 ms time
   constant (``signoff sim signoff/lockin.toml receiver --corner tt``, commit 173a312).

Trim operating point on a second solution
   With the extracted core, seed 3 at tt failed gmin and source stepping in the trim's static
   operating point, and ngspice's transient operating point landed on a solution with the TIA
   saturated (in_p at 1.47 V). A DC sweep of the photodiode current jumps between that solution and
   the working one from 9.2 uA on, while a power-up from a supply ramp reaches the working state
   (in_p at 0.907 V after 600 ms). Where the static operating point fails, the trim now takes its
   node voltages from an 800 ms power-up with the logic outputs and the reference held low, and
   its own operating point then converges from them at once. The held-code and untrimmed decks of
   make mismatch now fall back the same way, from a power-up with their own static code.

Held-code offset read during ringing
   From its operating point the held-code deck's output starts about 100 mV off and rings for
   about 90 ms, so a 30 ms settle read 0.59 mV against the trim's 0.115 mV at seed 2. The held runs
   settle for 100 ms. The trim bench's own untrimmed window (40 to 60 ms) sits in that ringing; it
   is a reported figure only.

Command-bench case from a string parameter
   ``--at case=pulse`` reaches a command bench as SIGNOFF_CASE, but signoff also writes it into
   the header as ``.param case={pulse}``, and ngspice stops on it. Each recovery case is a bench
   entry of its own that names the case on the command line.

Recovery started while the output rang
   From the operating point the output still moved 0.69 mV between two 10 ms windows at 60 ms at
   ss_cold, against 0.11 mV at tt and ff_hot, so every ss_cold case failed its drift check. The
   disturbance now starts at 80 ms.

Model
-----

TIA sweep on a second DC state
   The model's DC sweep of the TIA alone, without the servo, found a solution with the inputs and
   outputs near 0 V and the input pair off (ff_hot, from -1.25 to +1.25 uA) and one with the inputs
   at 0.08 V (ss_cold). In the core the servo's current sources on the inputs keep the TIA out of
   it, and the core's power-up bench settles at every corner. The sweep now starts from the core's
   own operating point, with a nodeset on every TIA node, and runs out from zero in both
   directions.

No operating point for the whole receiver at ss, 85 C and 1.62 V
   The model's record run at the other end of the temperature range (make model at ss_cold, run at
   85 C with the corner's process, supply, resistors and capacitors) found no operating point, and
   ngspice fell back on a transient one. The same receiver converged at ss_cold and at the crossing
   ss_rclow_hot (resistors low). With the degenerated filter CMFB (Common mode lost at full scale)
   the run converges: make model on faf9781 reads 102.80 kOhm there against the model's 103.11.

Filter DC sweep in gmin steps
   The model's DC sweep of the whole filter failed plain Newton at every point, even from its
   neighbour's solution, and each point went through dynamic and then true gmin stepping. The filter
   deck took 272 CPU s at tt in the clean-clone sign-off of 2082263, and the model bench ran twice
   in CI (once more under the gain-bits fault), which put CI at about 37 minutes. With the iteration
   limits raised to 2000 the operating point alone still went to gmin stepping (46 CPU s), and
   rshunt of 1e12 Ohm or half the sweep step did not help either (122 and 247 CPU s for one
   direction, against 118; scratch copies of the CI deck). The integrators have no DC path but the
   loop around them, so the DC Jacobian is nearly singular; in a transient the capacitors' companion
   conductances keep it regular. The deck now drives a staircase of 35 levels each way, 60 ms a
   level (six of the poles' longest time constant), and reads each level at the end of its hold. At
   tt it agrees with the DC sweep within 8 uV over the whole range and its common mode within 1 uV,
   and the deck takes 32 CPU s.

CI over its time budget (open)
   The clean-clone CI of 2082263 took about 2250 s against the 30 minutes aimed at. The eleven
   offset trims (three corners and eight seeds at tt) dominate: each takes 715 to 910 CPU s (about
   40,000 time points, three to four Newton iterations a point, two thirds of it device evaluation),
   against 447 to 555 s before the degenerated CMFB and the lifted servo sources, and on 8 cores
   they ran in two waves. Three changes were tried. The model bench's filter deck now uses a
   staircase transient (Filter DC sweep in gmin steps), which takes about 240 CPU s from each of the
   six model runs. Running the sign-off with 12 jobs, so that the trims shared the cores in one
   wave, made it slower. A 100 us step limit in the trim deck gave the same codes and figures and no
   saving (738 and 810 CPU s at tt and ff_hot against 715 and 775), and trtol 14 set in the trim
   deck's control section left XSPICE's override of 7 in place (the same 5267 iterations on a 20 ms
   piece); neither was kept. In the clean-clone CI of 93a58b1, with both, the lockin spec stage took
   2282 s against 1666, so the 12 jobs were taken out again: the trims' CPU time, not the order they
   run in, sets the time. The trims' length is set by the logic's waits (six intervals of 64 cycles
   at 1 kHz) and by the untrimmed and final windows, which the rows need.

   With the drawn filter bias and the DAC reference, the clean-clone CI of d9d5cc1 took 44:50 and
   291 CPU-min, the trims 955 to 1093 CPU s each. Two changes took it to 24:15 and 160.7 CPU-min
   (cded0c8), with the same codes and untrimmed offsets in all eleven trims and the trimmed offsets
   within 2 uV. The comparator is clocked only in the last two reference periods of each bit, and
   the long transients use KLU, which took the same iterations and time points as Sparse at 59% of
   the CPU time on a 40 ms piece of the trim. In that CI the trims took 431 to 544 CPU s each. An
   earlier run of the same benches (0bd315d) read 35:20 and 199.5 CPU-min, because a two-job signoff
   sim of ours was still running beside it. Two further savings were tried on seed 1 at tt and not
   kept, because they move the figures. Device bypass cut the trim by 28% and moved the untrimmed
   offset by 33 uV and the trimmed one by 14 uV. Bypass with a 250 us step limit cut it by 35% and
   moved the trimmed offset by 51 uV. A start from a code-16 operating point saved nothing, because
   the unclocked operating point puts the output at -92 mV against -13 mV once the mixer is clocked,
   and the filter settles from there anyway. CI now takes under 30 minutes on 8 cores but still more
   than 140 CPU-min, so this stays open. The CI of a12db97, whose circuits are those of cded0c8, took
   27:02 and 182.2 CPU-min, with the trims at 462 to 606 CPU s each. Over the three clean-clone
   runs of these circuits (cded0c8, 7bdbad1, a12db97) the whole CI read 160.7, 170.1 and 182.2
   CPU-min on this machine.

Open items not printed by CI
   The README said that ``make test`` prints signoff/pending, but the target ran only pytest and the
   sign-off. By its help text, signoff runs and prints the rows whose key names one of its checks
   (NAME:CHECK) and leaves rows with other keys to the project, and the project's keys (mismatch-tt,
   crossings) have no colon. The CI log of a12db97 held no line of the list. make test now runs a
   pending target first, which prints the list and fails when the file is missing.

SPICE comments
--------------

Inline comments read as nodes
   Inline comments written with ``*`` on device lines were read as instance tokens. Inline comments
   use ``$``.

Crossings
---------

Steering pair in triode at 1.62 V and 85 C
   make crossings read 16.3 pA/rtHz at ff_hot_lv and 4.69 at ss_rclow_hot on the extracted core. At
   85 C the servo's PTAT currents and the offset of its tail loop put the source of the steering
   pair at 0.72 V, while the TIA inputs sat at 0.79 V, just under vcm. xmst_p, which carries 36 uA
   with the 10 uA of DC, had 69 mV of VDS against a VDSAT of 121 mV at ff_hot_lv (115 against 113 at
   ss_rclow_hot). Its drain conductance then loads in_p alone and turns common-mode noise into a
   difference: the TIA's CMFB tail xmc5 and input tail xm5 gave half of the output noise (operating
   point and noise of the schematic noise deck, build/xdbg). A vcm raised by 0.12 V in that deck
   brought the noise back to 2.58 pA/rtHz, with the servo sources at the edge of saturation and no
   harm from them. The sources now carry 9/8 of the pair tail (W 36 with 13.3 kOhm, from W 32 with
   15 kOhm), and the 5 uA left over flows out through the feedback resistors and lifts the TIA
   inputs by about 0.1 V. The extracted core reads 2.58 and 2.38 pA/rtHz at ff_hot_lv and
   ss_rclow_hot, and 2.21, 2.30 and 2.56 at tt, ss_cold and ff_hot against 2.19, 2.29 and 2.54. The
   TIA margin lost 1.4 degrees at each CI corner (``signoff sim`` of the block benches into
   build/xblocks and build/xci_new, against build/xci_old from 93bee66). At ss, 85 C and 1.62 V with
   high resistors, a corner of neither set, it reads 2.06 pA/rtHz against 3.85
   (build/xss_hot_rhigh and build/xss_hot_rhigh_old).
   The change was taken out once, because the clean-clone sign-off of ce0a551 missed the offset row
   at ff_hot (code 17 held for an untrimmed -0.034 mV, leaving -2.881 mV). The cause was the
   comparator's sampling (Comparator read while it decides), and the change is back. make crossings
   on 2082263 reads 2.585 and 2.38 pA/rtHz at ff_hot_lv and ss_rclow_hot (doc/crossings.rst).

No operating point at ss_cold_hv
   At ss, -20 C and 1.98 V the noise, tia_loop, servo_loop and receiver decks failed dynamic gmin
   stepping (stalled at 6.1e-10 S), true gmin stepping (3.1e-10 S) and source stepping (57% of the
   supplies). The transient operating point that ngspice falls back on takes the fixture's supply at
   its time-zero value, 0 V, so the block decks read an unpowered core (noise 365 pA/rtHz). The
   circuit has its working state there: the core and bias alone converge, and a 300 ms power-up of
   them settles towards the same state. Under a gmin of a few 1e-10 S the servo's integrator
   branches, about 50 pA at ss and -20 C, lose control and the 10 uA runs through the feedback
   resistors. The TIA outputs then sit 0.43 to 0.47 V apart and drive the filter so far that both of
   its weak-inversion CMFB pairs saturate. The filter's output common mode then jumps from 0.72 to
   1.16 V between a gmin of 3.2e-10 and 2.9e-10 S. We tried three changes on the schematic noise
   deck. The source lift above leaves the deck without an operating point (325 pA/rtHz extracted).
   Longer CMFB pairs in the filter (W 0.5 L 8, W 1 L 20) converge, but put the filter's output
   common mode 0.72 V above vcm at ss_cold. A W 1 L 8 pair keeps it within 62 mV and still fails.
   Four times the CM pull-up of the servo integrator (xmnc2 W 6) fails too. The degenerated filter
   CMFB (Common mode lost at full scale) removes the jump: with it all three block decks converge at
   ss_cold_hv, at 2.23 pA/rtHz, 78.2 degrees and 1.63 Hz on the extracted core (build/xhv_now), and
   at 2.21 pA/rtHz with the core of 93bee66 (build/xhv_oldcore_newlpf). make crossings on 2082263,
   with that CMFB in, finds the operating point at ss_cold_hv in every block deck and in the whole
   receiver (doc/crossings.rst).
