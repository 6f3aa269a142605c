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

The TIA and servo core is drawn (`make layout`, 381.9 x 461.2 um, 176,140 um2) and passes DRC, LVS
and its phase-margin row in `signoff/core.toml`. Every bench that holds the core simulates its
extraction (capacitance only); the mixer, filter, bias and comparator are still schematics.

![Core layout](doc/core_layout.png)

Figures tagged extracted come from the clean-clone sign-off run (`make test`) of commit 7501a72 (2026-12-23).
Figures tagged schematic come from `signoff sim signoff/lockin.toml BENCH --schematic` at commit
f17531f, with the core schematic and no wire loads. The gain code is found at 27 C and 1.8 V for
each process and then held.

| Figure | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Demodulated output, 1 uA tone on 10 uA DC | 95 to 105 mV at tt, 90 to 110 mV | extracted core | 98.79 mV | 97.87 mV | 101.99 mV |
| Conversion gain | 95 to 105 kOhm | extracted core | 98.81 kOhm | 97.89 kOhm | 102.05 kOhm |
| Gain code chosen | | extracted core | 13 | 4 | 26 |
| Output shift from 10 uA DC | 0.5 %FS | extracted core | 0.0003 %FS | 0.0005 %FS | 0.00005 %FS |
| DC left at the TIA output, 10 uA DC | 30 mV | extracted core | 1.29 mV | 2.21 mV | 0.79 mV |
| Supply current | 220 uA at tt | extracted core | 174.3 uA | | |
| Offset after trim | 2 mV | extracted core | 0.017 mV | 0.005 mV | 0.055 mV |
| Offset after trim, 8 seeds at tt | 2 mV | extracted core | worst 1.27 mV | | |
| Untrimmed offset, 8 seeds at tt | reported | extracted core | -9.8 to +1.4 mV | | |
| Trim codes left to the range end, 8 seeds | 1 LSB | extracted core | least 12 | | |
| Input noise at 1 kHz (.noise estimate) | 3 pA/rtHz | extracted core | 2.19 | 2.29 | 2.54 |
| TIA phase margin, DM / CM | 55 / 45 deg | extracted core | 74.6 / 80.1 | 78.7 / 84.3 | 71.0 / 75.8 |
| Servo loop corner, worse of 0 and 10 uA | 7 Hz | extracted core | 2.62 Hz | 1.53 Hz | 4.31 Hz |
| Servo phase margin | 45 deg | extracted core | 90.1 | 90.1 | 90.0 |
| Filter CM phase margin (mid / out node) | 45 deg | schematic block, CI run | 61.6 / 85.5 | 68.0 / 86.4 | 56.5 / 84.9 |
| Bias start-up after a 10 us ramp | 50 us | schematic block, CI run | 14.5 us | 17.4 us | 12.1 us |
| Demodulated output, schematic core | | schematic | 98.77 mV | 97.82 mV | 101.98 mV |
| Conversion gain, schematic core | 95 to 105 kOhm | schematic | 98.79 kOhm | 97.84 kOhm | 102.03 kOhm |
| DC left at the TIA output, schematic core | 30 mV | schematic | 1.31 mV | 2.25 mV | 0.79 mV |
| Input noise at 1 kHz, schematic core | 3 pA/rtHz | schematic | 2.20 | 2.28 | 2.57 |
| TIA phase margin DM / CM, schematic core | 55 / 45 deg | schematic | 75.3 / 81.2 | 79.4 / 85.3 | 71.6 / 76.8 |

The DC left at the TIA output is the larger of its mean over 70 to 150 ms and the value that its
exponential settling reaches, fitted from three windows of that span. The servo pulls it in with a
time constant of 63 ms at tt, 129 ms at ss_cold and 32 ms at ff_hot (receiver's servo_tau_ms), so
at ss_cold the run ends before it has settled.

Runs outside CI, each with its table in doc/: `make crossings` (doc/crossings.rst), `make powerup`
(doc/powerup.rst) and `make mismatch` (doc/mismatch.rst). The receiver powers up at every CI corner
with 0 and 10 uA of DC, and its output is within 1% after 28 to 92 ms. At the crossings the input
noise misses its limit at 85 C and 1.62 V (16.3 pA/rtHz at ff, 4.69 at ss with low passives), and
at ss, -20 C and 1.98 V no operating point is found. The untrimmed offset over 28 of 32 seeds lies
between -12.3 and +8.9 mV, inside the trim range of plus or minus 31 mV, and the held code meets
2 mV at 100 Hz and 2 kHz at 7 of 8 seeds (worst 1.28 mV). These are open in `signoff/pending`.

The offset-trim logic passes its own testbench. The error-and-noise model, the logic's OpenROAD
flow and the datasheet are not built yet, so the model agreement, the linearity stretch row and the
logic's slack and routing rows are open.

In that run each whole-receiver transient of 150 ms took 111 to 136 CPU seconds, above the 2
minutes aimed at. About 64% of a transient is device evaluation and 17% LU factorisation, over
13,400 time points; the extracted core has 188 transistors where the schematic has 100, and 4049
equations against 3454. The eleven offset trims took 447 to 555 CPU seconds each, and the whole
run 19.8 minutes and 120 CPU minutes on 8 cores.

The whole list of rows, with what is still open, is printed by `make test` at its end, and the
open items are in `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which is installed on the machine. It judges every
locked row of the specification at the tt, ss_cold and ff_hot corners and over the mismatch
seeds. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`, so the design is not signed off.

## Quick start

On a fresh machine with ngspice, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with its
flow scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and Python 3 with NumPy, pytest
and the klayout module:

```
make typ     # the whole receiver at typical: 1 kHz, 1 uA tone on 10 uA DC, 20 pF photodiode
make test    # pytest, then signoff run on every configuration in signoff/
```

## Make targets

| Target | What it runs | Where the results go |
|---|---|---|
| `make typ` | the receiver bench at tt | build/signoff/lockin.sim.receiver |
| `make corners` | the receiver at every corner, then the offset trim over 8 mismatch seeds | build/signoff/lockin.sim.* |
| `make layout` | draws the core (`layout/core.py`) | build/layout/core.gds |
| `make trim` | the offset-trim logic's testbench and reset test in Icarus | build/signoff/lockin.sim.trim_rtl |
| `make flow` | the offset-trim logic through the stock OpenROAD flow on sky130hd, then slack at the slow and fast corners with a 5% derate | build/flow |
| `make model` | the error-and-noise model at tt, ss_cold and ff_hot, with its records and the transistor runs they are checked against | build/model/run |
| `make review` | servo range at 12 uA, core power-up, filter gain and the core noise by contributor | build/signoff/lockin.sim.* |
| `make crossings` | receiver and block benches at the crossings of the supply and temperature ranges | build/crossings, doc/crossings.rst |
| `make powerup` | the receiver from a supply ramp with 0 and 10 uA of DC | build/powerup, doc/powerup.rst |
| `make mismatch` | untrimmed offset over 32 seeds, trim and held code at 100 Hz to 2 kHz over 8 seeds | build/mismatch, doc/mismatch.rst |
| `make test` | pytest, then `signoff run` on each configuration in signoff/ | build/signoff/lockin, build/signoff/core |
| `make datasheet` | doc/datasheet.rst and its plots from the last `make test` (or `make signoff`) and `make model` | doc/ |

`make datasheet` needs matplotlib (`pip install matplotlib`). The `flow` target writes the flow's
logs and reports under build/flow, and the timing at each corner in build/flow/timing_slow.log and
timing_fast.log. Each of crossings, powerup and mismatch takes hours of CPU time and is not part of
CI.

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
| layout/ | the core's layout script and its device functions |
| corners/ | the crossing corners, a configuration that CI never runs |
| doc/ | design review, design failures, the crossings, power-up and mismatch tables, the layout picture |
