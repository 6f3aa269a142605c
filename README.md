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

`make datasheet` writes doc/datasheet.rst from the last sign-off run and `make model`: every row
with its limit, its worst figure and where it occurs, tagged model, schematic or extracted, and the
model's records with their plots. No datasheet has been generated from a sign-off run of this
design yet, so the figures below are the record.

The TIA and servo core is drawn (`make layout`, 381.9 x 461.2 um, 176,140 um2) and passes DRC, LVS
and its phase-margin row in `signoff/core.toml`. Every bench that holds the core simulates its
extraction (capacitance only); the mixer, filter, bias and comparator are schematics.

![Core layout](doc/core_layout.png)

Figures of the clean-clone sign-off of ce0a551, which differs from this design only by the servo
source change taken back since (doc/failures.rst): model agreement 0.12, 0.08 and 0.17% at tt,
ss_cold and ff_hot, linearity (model) 0.12, 11.45 and 0.29%, and the offset-trim logic's slack
10.72 / 0.63 ns (slow setup / hold) and 12.90 / 0.17 ns (fast), with no routing violation. The
offset row missed there at ff_hot (2.881 mV), which is why the servo change was taken back. The
figures of 7501a72 for the receiver rows stand for this design.

The DC left at the TIA output is the larger of its mean over 70 to 150 ms and the value that its
exponential settling reaches, fitted from three windows of that span, because at ss_cold the
servo's time constant (about 130 ms) outlasts the run.

The model agrees with the transistors within 0.13, 0.09 and 0.02% (build/model_dev runs before the servo change) at tt, ss_cold and ff_hot (1 uA on
10 uA DC at 1 kHz), and its records are checked against whole-receiver runs at 5 uA, at 100 Hz and
at the other end of the temperature range (`make model`). At full scale the filter units'
CMFB loses the output common mode at ss_cold, so the linearity stretch row is missed there and the
5 uA run reads about 7% high; a degenerated CMFB that met it moved the trimmed offset at ff_hot,
and was taken back (doc/failures.rst). This and the records not rerun on this design are open in
`signoff/pending`.


Runs outside CI keep their tables in doc/: `make crossings` (doc/crossings.rst), `make powerup`
(doc/powerup.rst) and `make mismatch` (doc/mismatch.rst), each naming the commit it ran on. The
crossings and mismatch tables predate the servo change of this design.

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
