# Made-up receiver configuration for the datasheet tests
include = "signoff/lockin.limits.toml"

[library]
cells = ["core", "mixer", "bias"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "receiver"
command = "python3 benches/receiver.py"
cell = ["core", "mixer", "bias"]

[[bench]]
name = "tia_loop"
deck = "benches/tia_loop.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "bias_startup"
deck = "benches/bias_startup.sp"

[[bench]]
name = "trim_rtl"
command = "sh benches/trim_rtl.sh"
no_corners = "digital"

[[bench]]
name = "recovery_pulse"
command = "python3 benches/recovery.py pulse"
cell = ["core", "mixer", "bias"]

[[spec]]
name = "pulse_recovery"
figure = "recovery_pulse.pulse_recovery_ms"
max = 139
unit = "ms"
about = "Recovery after a light pulse"

[[spec]]
name = "model_noise_agreement"
figure = "model.noise_error_pct"
max = 3
unit = "%"
about = "Model noise from the blocks against the whole core"
