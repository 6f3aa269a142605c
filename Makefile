# Lock-in receiver: simulation and sign-off targets

CONFIG := signoff/lockin.toml
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: typ corners trim review test pytest signoff layout

# whole receiver at typical: 1 kHz, 1 uA tone on 10 uA DC, 20 pF photodiode
typ: layout
	$(SIGNOFF) sim $(CONFIG) receiver --corner tt

# every corner, then the offset trim at every corner and its mismatch seeds
corners: layout
	$(SIGNOFF) sim $(CONFIG) receiver
	$(SIGNOFF) sim $(CONFIG) offset_trim --samples 8

# review cases with no row: servo range at 12 uA, core power-up, filter DC gain and unit gain,
# and the core noise by contributor on the schematic
review: layout
	$(SIGNOFF) sim $(CONFIG) servo_range --schematic
	$(SIGNOFF) sim $(CONFIG) core_powerup
	$(SIGNOFF) sim $(CONFIG) lpf_gain
	$(SIGNOFF) sim $(CONFIG) noise_parts --schematic

# core layout, build/layout/core.gds (needs the klayout module)
layout:
	$(PYTHON) layout/core.py

# offset-trim logic in Icarus
trim:
	$(SIGNOFF) sim $(CONFIG) trim_rtl

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; each must end in PASS or OPEN
signoff: layout
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done
