Design review
=============

The plan of the receiver was reviewed against the specification before any circuit was drawn, by
calculation only. A second review of the plan added six cases (S1 to S6). Each finding below gives
the case that fails, how much it matters, what we changed, and the run that now covers it. Benches
named here are entries of ``signoff/lockin.toml``. The sign-off run (``make test``) runs every bench
that a row uses; servo_range, core_powerup and lpf_gain have no row, so ``make review`` runs them at
every corner and CI does not.

.. list-table::
   :header-rows: 1
   :widths: 10 10 30 30 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1 SAR truncates
     - fails offset
     - A plain SAR stops with the residual anywhere in one LSB on one side, so an untrimmed offset
       of +4.9 mV with a 2.5 mV LSB holds +2.4 mV.
     - A half-step DAC cell raises the output by half an LSB while searching and turns off with
       trim_done, so the held code rounds. The LSB is 2.0 mV.
     - trim_rtl: offsets of -0.3, +2.2 and +4.9 mV and their negatives each end within half an LSB
       at the nearest code
   * - R2 Filter DC gain below 2
     - fails conversion_gain
     - The biquad's DC gain is 2/(1 + 3/A + 6/A^2), so a unit gain A of 12 to 40 gives 1.56 to 1.90.
     - Cascoded unit outputs with A of at least 1000, and the gain trim uses the filter's measured
       DC gain.
     - lpf_gain prints dc_gain, unit_gain_a of the matched unit and unit_gain_a_small of the
       second integrator's unit at every corner (make review); receiver prints filter_dc_gain
   * - R3 CM loop not broken
     - tia_cm_phase_margin unmeasurable
     - With the CMFB sensing the op-amp outputs, a probe between tia and fb leaves the CM loop
       closed.
     - The CMFB senses fb_p/fb_n, so one break opens both loops.
     - tia_loop prints pm_deg and cm_pm_deg with their crossover frequencies at every corner
   * - R4 Servo range at ss_cold
     - misses the 10 uA requirement
     - Sources of 12 uA at tt fall to 7 to 9 uA at ss_cold, so the DC is not held.
     - Degenerated sources of at least 12 uA at every corner.
     - servo_range steps the DC to 12 uA and prints tia_dc_mv and the integrator headroom
       (make review); dc_residual
   * - R5 Power-up saturates the TIA
     - demod and conversion_gain fail after a power-up
     - Sources come up before the sinks, so 12 uA a side flows through Rf and pushes the inputs
       out of range for seconds.
     - The sink is a degenerated steering pair whose tail replicates both sources and comes up with
       them.
     - core_powerup prints the settling time of the TIA output and common modes with 10 uA of DC
       (make review)
   * - R6 Integrator noise left out
     - fails input_noise
     - The OTA's output noise on the integrator cap reaches the sinks almost unattenuated at 1 kHz.
     - Sub-nA OTA output branches and large integrator caps, with 0.8 pA/rtHz budgeted.
     - noise prints in_pa at every corner; noise_parts lists the contributors on the schematic
       (make review)
   * - R7 Untrimmed offset budget
     - costs trim range
     - A 5 mV input sigma per unit gives 10 to 15 mV at the output.
     - The untrimmed output sigma of filter and mixer is held under 7 mV.
     - offset_untrimmed and trim_range over the 8 seeds
   * - R8 Rf drift understated
     - costs gain margin
     - res_high_po moves +3.35% to 85 C and -2.1% to -20 C from 27 C.
     - Trim to 99.4 kOhm, trim range -17.5% to +21.25% around code 14.
     - receiver prints the chosen gain_code at every corner; conversion_gain
   * - R9 SAR waits in cycles
     - fails the 2 mV at 2 kHz
     - A fixed wait in cycles is too short for the filter at a fast reference.
     - trim_wait selects 16 to 128 cycles a bit; the comparator latches on the rising ref edge and
       the logic takes its decision on the falling edge, half a period later.
     - trim_rtl runs every trim_wait setting; offset_trim at 1 kHz
   * - R10 CI run count
     - costs CI time
     - Receiver runs, trims and faults come to more than the first estimate.
     - Budget in run-equivalents of a 150 ms transient, each under 2 CPU minutes. The second
       integrator and the damping unit are small units (their offset and noise never reach the
       output), which took a transient from 93 to 117 CPU seconds to 76 to 85. The model bench
       reads the filter's DC transfer from a staircase transient (32 CPU s, against 272 for a DC
       sweep in gmin steps). CI still runs past 30 minutes (doc/failures.rst).
     - The CPU time of each run is printed as a figure by receiver and offset_trim
   * - R11 Full-scale linearity
     - stretch row linearity
     - Feedback units with 0.4 V of linear range give 0.9% error at full scale.
     - Feedback and damping units linear to 0.6 V.
     - not built yet: the model bench and its DC sweeps
   * - R12 Trim step follows the bias
     - costs 0.2 mV at 85 C
     - The DAC step grows from 2.0 mV at 27 C to 2.4 mV at 85 C.
     - Counted in the offset budget.
     - offset at ff_hot
   * - S1 Start-up row passes a dead bias
     - bias_startup passes a chip that never starts
     - Timing against the level the run ends at gives about 10 us for a bias stuck at leakage.
     - The bench takes its reference from the conducting operating point, checks it is in the
       design range and fails when the current never gets there.
     - bias_startup prints i_ua and t_us
   * - S2 TIA latch at power-up
     - receiver dead at power-up
     - With the outputs at 0 V the sources' current can hold the inputs below the input pair's
       range.
     - The core power-up run starts from zero supply with 10 uA of DC.
     - core_powerup (make review); a whole-receiver supply ramp at 0 and 10 uA is not built yet
       (pending)
   * - S3 Trim at 100 Hz samples ripple
     - offset after trim at 100 Hz
     - At 100 Hz the chopped TIA residual leaves about 1 mV of ripple at the latch edge.
     - ref must be at least 500 Hz during a trim, whatever the measurement frequency (port table).
     - not built yet: held-code check at 100 Hz and 2 kHz with mismatch (pending)
   * - S4 First bit decided on a settling output
     - trim ends a code off after a full-scale measurement
     - A trim started right after a full-scale output decides bit 4 while the filter still
       holds millivolts of it.
     - One extra interval of trim_wait cycles at code 16 before bit 4 is tested.
     - trim_rtl full-scale start with f0 of 23 Hz at 1.4 kHz
   * - S5 DAC step error unbudgeted
     - trimmed offset at 85 C
     - A binary DAC with 4% unit mismatch has a 15 to 16 step error of 0.22 LSB sigma.
     - We kept the 2.0 mV LSB and made the DAC units long (W 2, L 20) so the code 15 to 16 step
       errs by 0.08 to 0.12 LSB sigma over seeded operating points of the filter at the three
       corners. The filter's own untrimmed sigma came down to 4.7 mV at tt over 32 seeds.
     - lpf_gain prints lsb_mv and half_mv at every corner; offset_mismatch and trim_range over
       the 8 seeds; the seeded step errors come from design runs outside CI
   * - S6 trim_start handshake undefined
     - trim never finishes, or a stale trim_done
     - Sampling the level restarts on every edge while a host holds the request, and a pulse
       shorter than a reference period is missed.
     - The start is the rising edge of trim_start after a two-stage synchroniser; minimum width
       two ref periods; trim_done is valid three ref periods after the rise.
     - trim_rtl: held request, repeat trim, restart during a trim

Review of the first receiver
----------------------------

The runs of the first whole receiver were reviewed against the conventions of the benches. Three
findings followed.

.. list-table::
   :header-rows: 1
   :widths: 10 10 30 30 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1 Transients without DC
     - dc_rejection and dc_residual unproven
     - The photodiode source ``dc 1e-05 sin(0 1e-06 1000.0)`` carries its DC only in the
       operating point, so the in_phase and no_dc runs at tt were byte-identical.
     - The DC is the sine's offset, and the receiver bench measures the applied current through a
       0 V source and fails unless its mean is within 1% of the request. The residual is taken
       as the larger of its 70 to 150 ms mean and its fitted settled value.
     - receiver prints ipd_in_phase_ua, tia_dc_settled_mv and servo_tau_ms; tests/test_demod.py
       fails a run without DC
   * - T2 Block benches on ideal bias
     - fails input_noise
     - With the beta multiplier's currents instead of 5 uA sources the core's noise read 5.52,
       7.08 and 4.70 pA/rtHz, because the servo tail copies ib_servo's noise.
     - Block benches take their bias from the bias block and the core is loaded by the mixer and
       the filter. The beta multiplier runs four W 16, L 16 units a branch.
     - noise prints in_pa and bias_pa; tia_loop, servo_loop, lpf_loop and bias_startup at every
       corner
   * - T3 Servo corner at 10 uA only
     - servo_corner optimistic
     - The balanced pair at 0 uA has the higher corner, 4.51 Hz at ff_hot against 4.41 Hz.
     - servo_loop runs 0 and 10 uA and judges the higher corner and the lower margin.
     - servo_loop prints corner_0ua_hz and corner_10ua_hz


Review of the drawn receiver
----------------------------

The sign-off runs of the drawn receiver met every row, and a review of its netlists, benches and
layout script looked for proofs that never move the part they judge. The findings keep the names
R16 to R23 of that review.

.. list-table::
   :header-rows: 1
   :widths: 10 10 30 30 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R16 Trim never moves at the corners
     - offset unproven where the step is largest
     - At ss_cold and ff_hot the untrimmed offset is tens of microvolts, so the search keeps code 16.
       The DAC step followed the bias, 1.47 mV at ss_cold and 2.83 mV at ff_hot, so half a step
       alone was 1.41 mV at ff_hot.
     - About three quarters of the DAC reference is VGS over res_high_po, which falls where the bias
       rises. The step reads 1.82, 2.00 and 2.10 mV at ss_cold, tt and ff_hot (lpf_gain).
     - make mismatch trims twelve seeds at each of ss_cold and ff_hot, the worst trimmed offset is
       1.052 mV at ff_hot and 0.913 mV at ss_cold (doc/mismatch_corners.rst on c74942a, with the offset
       budget from the measured step). The gain trim switches' new fingers changed the core's
       extraction, so these seeds are other draws than those of the earlier runs on 7bdbad1 and
       bce9409
   * - R17 Gain steps uneven
     - costs gain margin; the datasheet's step was wrong
     - Each closed trim switch left about the same on-resistance in its segment. At tt the bit steps
       were 0.830, 1.800, 3.754, 7.676 and 15.533 kOhm, so code 15 to 16 was 1.87% of the gain and
       code 0 to 1 was 1.06%, against the 1.25% stated.
     - Each bit's switch is half the width of the one below (bit 0 W 160 and 320, bit 4 W 10 and 20),
       so the on-resistance scales with its segment, and the segments were refitted. Lengths alone
       left 1.01 to 1.49% over the corners, and narrower switches (bit 0 W 40) let the gain at ss_cold
       rise 2.9% through the closed switches (Design failures, TIA and servo).
     - receiver prints min_step_pct and max_step_pct at every corner: 1.261 to 1.268% at tt, 1.422 to
       1.446% at ss_cold and 1.067 to 1.087% at ff_hot (sign-off of 7ab20cf); the datasheet's Gain
       trim table
   * - R18 Bias start-up without its load
     - bias_startup blind to the filter's bias
     - The bench loaded ib_lpf with a small diode and timed ib_tia only. With the real loads the
       filter's bias nodes took 95 to 295 us, and the DAC gate node 130 to 160 us.
     - The bench starts the bias with the filter, comparator and core and times every bias current
       and bias node. The filter's references run 0.5 to 4 uA, and a follower with a start-up kick
       drives the DAC gates.
     - bias_startup at every corner prints each node's time; make crossings runs it at the seven
       crossings
   * - R19 Model noise checked against itself
     - the model's noise check could not fail
     - The model's noise was the root sum of the contributions of the same .noise run whose total it
       was compared with, so it read +0.00% at every corner.
     - The model builds its noise from runs of the TIA, the servo and the bias alone, each at the
       core's working point, and the project row model_noise_agreement holds the root sum within 2% of
       the whole core's noise run (doc/noise.rst). Leaving out the TIA, the bias or the servo moves the
       sum by 3.9% at least.
     - model_noise_agreement at every corner: 0.10, 0.59 and 0.89% at tt, ss_cold and ff_hot
       (sign-off of 7ab20cf); test_model holds a sum without one part to a failing comparison
   * - R20 lpf_loop measures a copy
     - lpf_cm_phase_margin not the lpf cell's
     - The deck broke the CM loops on units it built itself, with 0.5 pF for the comparator and no
       DAC current.
     - The units' CM sense inputs are ports of lpf, joined in receiver.spice, and the deck breaks
       both loops there with the real comparator and mixer around the cell.
     - lpf_loop at every corner
   * - R21 Second DC state, no recovery run
     - a real overload could leave the receiver dead
     - No run stepped the DC, overloaded or pulsed the input from the working state.
     - The recovery bench runs a DC step, a 40 uA overload and a 100 uA light pulse from the working
       state. Every case returned within 1% of full scale, so the circuit was not changed.
     - pulse_recovery (a row of the project's own) at every corner in CI; make recovery runs every
       case (doc/recovery.rst on c74942a)
   * - R22 Power-up on an older circuit
     - receiver power-up unproven on the current servo and filter
     - doc/powerup.rst came from a circuit before the lifted servo sources and the degenerated
       filter CMFB.
     - make powerup reran on the current circuits and every check was met, with the output within 1%
       after at most 111 ms (ss_cold, 10 uA of DC).
     - make powerup (doc/powerup.rst on c74942a)
   * - R23 CI near its limit
     - a two-core machine would need more than the 120 min
     - The comparator was clocked on every reference edge of a search. In the sign-off of d9d5cc1
       the eleven offset trims took 955 to 1093 CPU-s each, two thirds of its 291 CPU-min, and the
       clean-clone CI of 9147f56 still took 189 CPU-min.
     - The logic clocks the comparator only in the last two reference periods of each bit
       (cmp_enable), and the long transients use KLU. With the comparator idle between its windows
       the trim deck takes the receiver transients' truncation-error factor of 14, which holds the
       same codes with offsets within 4 uV. Each bench runs its decks one after another, because
       ngspice runs beyond the core count cost up to 1.7 times the CPU time each. The inverted, no-DC
       and model tone runs end at 110 ms, the model's TIA noise run takes capacitor loads, and the
       gain-bits fault is judged on a typical copy of the model agreement row, so it reruns the model
       once.
     - The clean-clone CI of c74942a took 21:26 wall and 131.0 CPU-min on 8 cores, the eleven trims
       4393 CPU-s of it (b1f6923, with the same decks: 22:01 and 136.2 CPU-min). Each bench at tt,
       one bench at a time (signoff sim -j 1), beside the same run of 9147f56 and the runs of make
       recovery, powerup and mismatch-corners, took (CPU-s, 9147f56 to c74942a):
       receiver 459 to 386, offset trim 476 to 398, model 249 to 191, recovery_pulse 167 to 211,
       noise 11 to 30, bias_startup 106 to 58, tia_loop, servo_loop, lpf_loop and trim_flow
       unchanged within 5 s. The noise bench gained two .noise runs for 100 Hz and 2 kHz, each with
       its own operating point. The pulse deck alone went from 151 to 194 CPU-s with the wider trim
       switches, whose fingers take the extracted core from 769 to 803 devices; the cause of that
       rise and of bias_startup's fall was not looked into further
   * - R24 Conditions unstated
     - misleads a user
     - Bias start-up read as lit use, the servo corner as ff's own code, the outputs as loadable.
     - The documents name the dark photodiode, gain code 14 and a high-impedance load.
     - no row; text only
