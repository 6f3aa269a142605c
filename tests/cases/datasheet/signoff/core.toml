# Made-up core configuration for the datasheet tests
include = "signoff/core.limits.toml"

[library]
cells = ["core"]
layout = "build/layout/core.gds"
schematic = "spice/core.spice"

[[bench]]
name = "tia_loop"
deck = "benches/tia_loop.sp"
