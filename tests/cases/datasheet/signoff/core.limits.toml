# Made-up core row for the datasheet tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "tia_phase_margin"
figure = "tia_loop.pm_deg"
min = 55
unit = "deg"
about = "TIA phase margin, extracted core"
