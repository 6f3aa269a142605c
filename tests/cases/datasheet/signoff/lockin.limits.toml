# Made-up rows for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "demod"
figure = "receiver.vout_mv"
min = 90
max = 110
unit = "mV"
about = "Demodulated output"

[[spec]]
name = "supply_current"
figure = "receiver.idd_ua"
max = 220
unit = "uA"
corners = ["tt"]
about = "Supply current, typical"

[[spec]]
name = "offset_untrimmed"
figure = "receiver.untrimmed_mv"
stretch = true
samples = 3
unit = "mV"
about = "Offset before trim, reported only"

[[spec]]
name = "tia_phase_margin"
figure = "tia_loop.pm_deg"
min = 55
unit = "deg"
about = "TIA phase margin"

[[spec]]
name = "input_noise"
figure = "noise.in_pa"
max = 3
unit = "pA/rtHz"
about = "Input noise at 1 kHz"

[[spec]]
name = "bias_startup"
figure = "bias_startup.t_us"
max = 50
unit = "us"
about = "Bias start-up time"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_pct"
max = 2
unit = "%"
about = "Model gain against the transistors"

[[spec]]
name = "trim_logic_bench"
figure = "trim_rtl.failures"
max = 0
corners = ["tt"]
about = "Self-checking bench failures"

[[spec]]
name = "trim_logic_route"
figure = "trim_flow.route_violations"
max = 0
corners = ["tt"]
about = "Routing violations"

[[spec]]
name = "offset_mismatch"
figure = "offset_trim.offset_mv"
max = 2
unit = "mV"
samples = 3
about = "Output offset after trim, mismatch samples"
