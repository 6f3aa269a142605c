# goa-lockin-receiver

A single-phase analog lock-in receiver for a fiber-optic refractive-index sensor on SKY130. It
sits next to a floating photodiode and turns the photodiode's modulated current (a tone of 100 Hz
to 2 kHz, up to 5 uA peak, riding on up to 10 uA of DC) into a differential DC voltage with a
conversion gain of 100 kOhm, so a 1 uA tone in phase with the reference gives 100 mV. It runs from
one supply of 1.62 to 1.98 V over -20 to 85 C.

A fully differential transimpedance amplifier (TIA) converts the current. A DC servo senses the
TIA output and sinks the DC photocurrent at the TIA inputs through a degenerated steering pair,
so only the tone reaches the TIA output. A passive CMOS mixer commutates the TIA output with the
reference clock and a second-order gm-C filter keeps the DC term. A beta-multiplier bias feeds
every block, and a 5-bit successive-approximation trim nulls the output offset with the
modulation off.

```
            +---------- servo: low-gm OTA + MIM integrator, degenerated steering pair <-----+
            |                                                                              |
            v                                                                              |
 in_p --+--[ tia: two-stage Miller, Rf||Cf, CMFB on fb, gain trim ]-------------------------+--[ mixer ]--[ lpf ]-- out_p/out_n
 in_n --+                                                                                       ^          |   ^
 (photodiode between in_p and in_n)                                                    ref -----+   comparator  offset DAC
 bias: beta multiplier, start-up, mirrors, vcm divider                                 offset_trim (SAR) <-+   |
```

## Results

Every figure below comes from the schematic (transistor level, kit models, junction areas and
estimated wire loads). None comes from an extracted layout yet, because the core is not drawn.

The figures were made by the sign-off run (`make test`) of commit 4f26c46 in a clean clone on
2026-12-23. The gain code is found at 27 C and 1.8 V for each process and then held.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Demodulated output, 1 uA tone on 10 uA DC | 95 to 105 mV at tt, 90 to 110 mV | 98.78 mV | 97.82 mV | 101.99 mV |
| Conversion gain | 95 to 105 kOhm | 98.80 kOhm | 97.84 kOhm | 102.04 kOhm |
| Gain code chosen | | 13 | 4 | 26 |
| Output shift from 10 uA DC | 0.5 %FS | 0 %FS | 0 %FS | 0 %FS |
| DC left at the TIA output, 10 uA DC | 30 mV | 0.035 mV | 0.042 mV | 0.015 mV |
| Supply current | 220 uA at tt | 167.8 uA | | |
| Offset after trim | 2 mV | 0.017 mV | 0.006 mV | 0.055 mV |
| Offset after trim, 8 seeds at tt | 2 mV | worst 0.93 mV | | |
| Untrimmed offset, 8 seeds at tt | reported | -10.1 to +8.2 mV | | |
| Trim codes left to the range end, 8 seeds | 1 LSB | least 11 | | |
| Input noise at 1 kHz (.noise estimate) | 3 pA/rtHz | 1.92 | 1.62 | 2.36 |
| TIA phase margin, DM / CM | 55 / 45 deg | 74.4 / 79.7 | 83.4 / 86.1 | 66.3 / 72.2 |
| Servo loop corner | 7 Hz | 2.58 Hz | 1.58 Hz | 4.11 Hz |
| Servo phase margin | 45 deg | 90.1 | 90.1 | 90.1 |
| Filter CM phase margin (mid / out node) | 45 deg | 61.8 / 85.5 | 67.7 / 86.4 | 58.9 / 85.2 |
| Bias start-up after a 10 us ramp | 50 us | 10.0 us | 10.4 us | 10.0 us |

The output shift from DC reads 0, and the DC left at the TIA output is measured without the
10 uA that it should hold: the photodiode source of the whole-receiver transients carries its
10 uA only in the operating point, because a transient takes a source's function and ignores its
DC value. Both figures stay open in `signoff/pending` (receiver-dc-stimulus) until the bench puts
the DC into the transient and checks it.

The offset-trim logic passes its own testbench (74 checks, no failure, no unknown output after
reset). The error-and-noise model, the logic's OpenROAD flow and the drawn core are not built yet,
so the model agreement, the linearity stretch row and the logic's slack and routing rows are open.

In that run, with eight simulations sharing the machine, each whole-receiver transient of 150 ms
took 69.7 to 81.9 CPU seconds, under the 2 minutes that the plan allows, and an offset trim (about
500 ms simulated) 314 to 375 CPU seconds. The whole CI run took 12.7 minutes and 77 CPU minutes on
8 cores.

The whole list of rows, with what is still open, is printed by `make test` at its end, and the
open items are in `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which is installed on the machine. It judges every
locked row of the specification at the tt, ss_cold and ff_hot corners and over the mismatch
seeds. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, so the design is not signed off.

## Quick start

On a fresh machine with ngspice, Icarus Verilog, the SKY130 kit under `$PDK_ROOT` and Python 3
with NumPy and pytest:

```
make typ     # the whole receiver at typical: 1 kHz, 1 uA tone on 10 uA DC, 20 pF photodiode
make test    # pytest, then signoff run on every configuration in signoff/
```

`make corners` repeats the receiver at every corner and runs the offset trim over the mismatch
seeds, and `make trim` runs the offset-trim logic's own testbench in Icarus.

## Receiver ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_p, in_n | analog in | photodiode anode and cathode; DC leaves the anode into in_p |
| ref | digital in | reference clock, 100 Hz to 2 kHz, 50% duty |
| out_p, out_n | analog out | demodulated output, common mode at vdd/2; positive when ref is high while the tone flows into in_p |
| gain_trim0 to gain_trim4 | digital in | gain code, static; 1.25% of the transimpedance a step, code 14 nominal |
| cmp_out | digital out | comparator decision, to the offset-trim logic |
| dac0 to dac4, dac_half | digital in | offset code and half step, from the offset-trim logic |

The offset-trim logic (`rtl/offset_trim.sv`) is a separate digital block clocked by ref.

| Pin | Direction | Function |
|---|---|---|
| clk | in | ref |
| rst_n | in | asynchronous reset to code 16 with the half step off |
| trim_start | in | a rising edge starts a trim; hold it high for at least two ref periods |
| trim_wait[1:0] | in | 16, 32, 64 or 128 ref cycles for each decision; pick at least 45 ms |
| comp | in | cmp_out |
| offset_code[4:0] | out | to dac4..dac0; a higher code lowers out_p - out_n by about 2.0 mV at 27 C |
| half_step | out | to dac_half; on only while a trim searches |
| trim_done | out | high when the held code is final; valid three ref periods after trim_start rises |

A trim is run with the modulation off and ref at 500 Hz or faster, whatever the measurement
frequency, because at lower rates the chopped TIA residual still ripples at the comparator. A
trim takes 6 x trim_wait + 3 ref periods: one settling interval at code 16 and one interval for
each bit. A rising edge of trim_start during a trim restarts it from code 16.

## Layout of the repository

| Path | Holds |
|---|---|
| spice/ | one block a file: bias, tia, servo, core, mixer, lpf_ota, lpf, comparator, receiver |
| rtl/ | offset_trim.sv and its d_cosim wrapper |
| benches/ | ngspice decks, the command benches in Python, and the logic testbench |
| lockin/ | demodulation extractor, gain-trim arithmetic and its simulation decks, deck helpers |
| signoff/ | the locked limits, lockin.toml and pending |
| tests/ | pytest; faults/ holds the planted-bug patches |
| doc/ | design review, design failures |
