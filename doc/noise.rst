Core noise
==========

The receiver's input noise is set by the core, the TIA and the DC servo, and by the bias block that
feeds the servo. We estimate it with .noise, because ngspice has no periodic noise analysis, and refer
it to the photodiode current, so a density in pA/rtHz here can be compared with the tone directly.
The photodiode model (20 pF, 100 MOhm) carries 10 uA of DC, and the mixer and filter load the TIA as
in the receiver.

At 1 kHz four contributors share the noise:

- the feedback resistors, whose thermal noise is white,
- the TIA's op amp, mostly the flicker noise of its input pair (xm1, xm2),
- the servo's PMOS sources and its steering pair, which carry the photodiode DC and add their
  noise straight to the input current,
- the bias block, whose ib_servo noise the servo's sink tail (xmtail, eight times xmb) copies and
  the unequal steering pair turns into a difference.

The servo's integrator adds less than the sources at 1 kHz but takes over below it, as the next
section shows.

Noise at 100 Hz
---------------

The bench noise_parts splits the core's noise by contributor on the schematic, at 100 Hz and at
1 kHz. The split below was made by ``signoff sim signoff/lockin.toml noise_parts --schematic
--corner tt,ss_cold,ff_hot`` on commit b1f6923 (gain code 14). The servo integrator's share includes
its output branches, which are also given on their own. The TIA op amp share is the rest of the
total after the named groups, so it also holds the trim switches and the loads.

=================================  =========  ========  ==============  =============  =============  ============
Contributor (pA/rtHz)              tt 100 Hz  tt 1 kHz  ss_cold 100 Hz  ss_cold 1 kHz  ff_hot 100 Hz  ff_hot 1 kHz
=================================  =========  ========  ==============  =============  =============  ============
Total                              9.78       2.22      7.59            2.30           15.94          2.59
Feedback resistors                 0.46       0.46      0.40            0.40           0.53           0.53
TIA op amp and the rest            2.11       0.59      1.76            0.50           2.66           0.74
Servo sources, pair and tail       3.89       1.58      3.71            1.52           4.37           1.75
Servo integrator                   8.38       0.84      5.62            0.56           14.97          1.46
Integrator output branches         8.11       0.82      5.28            0.53           14.63          1.44
Bias                               2.36       1.09      3.00            1.49           1.90           0.83
=================================  =========  ========  ==============  =============  =============  ============

At 100 Hz the integrator's output branches set the figure at every corner: xmno_p and xmno_n with
their cascodes xmnk_p and xmnk_n, and the common-mode sources xmcm_p and xmcm_n with their cascodes
xmpk_p and xmpk_n. These branches run near 100 pA, and their noise is mostly the white channel
noise of a device in weak inversion, not flicker. The integrating capacitor turns that white current
into a voltage on int_p and int_n that falls as 1/f, and the steering pair turns the voltage into
current at the TIA inputs. The branches' share therefore grows ten times from 1 kHz to 100 Hz (0.82
to 8.11 pA/rtHz at tt), while the flicker of the sources, the TIA input pair and the bias grows
only by 2.0 to 3.6 times, and the feedback resistors stay flat. Their share is largest at ff_hot,
where they make 14.6 of the 15.9 pA/rtHz.

Noise at the band's ends
------------------------

The bench noise prints the input noise at 100 Hz and 2 kHz beside the 1 kHz figure that the row
input_noise judges (at most 3 pA/rtHz). These are the figures of the drawn core from the sign-off of
commit 7ab20cf, with the core's extraction and gain code 14. No row limits the two ends. The
schematic reads 2% to 4% higher at 100 Hz.

=======  ================  ===============  ===============
Corner   100 Hz (pA/rtHz)  1 kHz (pA/rtHz)  2 kHz (pA/rtHz)
=======  ================  ===============  ===============
tt       9.57              2.22             1.85
ss_cold  7.41              2.30             1.98
ff_hot   15.36             2.56             1.98
=======  ================  ===============  ===============

The model's noise
-----------------

The model bench builds its input noise at 1 kHz from three runs, each at the core's working point,
and holds the root sum against the .noise total of the whole core, which is a fourth run. Each run
counts only its own block's devices, found by instance name, so that no device is counted twice.

TIA
   The TIA schematic runs alone with the photodiode model, loaded by 12 pF a side for the mixer and
   filter as in the gain search. Ideal DC sources put the servo's currents on its inputs, as the
   servo run measures them, so that the lift current of a few microamperes still flows through the
   feedback resistors. The loads part holds the photodiode's resistors and the logic inputs of this
   run. With the real mixer and filter the run took up to 43 CPU-s a corner for 0.013 pA/rtHz of
   their noise.

Servo
   The servo schematic runs with in_p and in_n held by voltage sources at the core's working
   voltages. Two current-controlled sources stand in for the TIA without noise: each puts its sense
   input where the feedback resistor would put the TIA output, so the integrator settles at the
   core's state. The noise is half the difference of the held currents, so that a photodiode current
   of 1 A reads 1 A.

Bias
   The bias block runs with its outputs held at their working voltages. The noise currents of
   ib_servo and ib_tia, each times its path's transfer to the input from an AC injection in the
   servo and TIA runs, add into one output, so their shared noise adds as in the core. The vcm,
   ib_lpf and ib_cmp paths are left out.

The row model_noise_agreement in ``signoff/lockin.toml`` holds the difference to at most 2%.

The figures below come from the model bench of the sign-off of commit 7ab20cf, each corner with its
own gain code (14, 5 and 27). The difference is signed, and the row takes its absolute value.

=======  =============  ===============  ===============  ==============  ===============  ====================  ==============
Corner   TIA (pA/rtHz)  Loads (pA/rtHz)  Servo (pA/rtHz)  Bias (pA/rtHz)  Model (pA/rtHz)  Whole core (pA/rtHz)  Difference (%)
=======  =============  ===============  ===============  ==============  ===============  ====================  ==============
tt       0.733          0.013            1.785            1.091           2.217            2.215                 +0.10
ss_cold  0.686          0.012            1.624            1.487           2.306            2.320                 -0.59
ff_hot   0.779          0.014            2.278            0.831           2.547            2.524                 +0.89
=======  =============  ===============  ===============  ==============  ===============  ====================  ==============

The parts come from the schematics and the whole core from its extraction, and much of the
difference lies between the two. At 1 kHz and gain code 14, the schematic in the noise_parts runs
above reads 0.4%, -0.3% and 1.3% off the extraction in the noise runs at tt, ss_cold and ff_hot.
With the core's schematic in the whole-core run as well (``signoff sim signoff/lockin.toml model
--schematic --corner ff_hot`` on commit 6bb44a2, before the wider trim switches), the whole core
reads 2.559 pA/rtHz at ff_hot and the difference was -0.44% instead of +0.89%.

Leaving out one part moves the sum much further. From the model runs above:

==========  ========  =============  ============
Left out    tt (%)    ss_cold (%)    ff_hot (%)
==========  ========  =============  ============
TIA         -5.6      -5.1           -3.9
Bias        -12.9     -24.0          -4.6
Servo       -40.7     -29.4          -54.9
==========  ========  =============  ============

The least of these is 3.9% (the TIA at ff_hot), so 2% tells a missing part from the spread of 0.9%.
The loads add about 0.01 pA/rtHz, which no tolerance could tell.
