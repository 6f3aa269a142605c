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

SPICE comments
--------------

Inline comments read as nodes
   Inline comments written with ``*`` on device lines were read as instance tokens. Inline comments
   use ``$``.
