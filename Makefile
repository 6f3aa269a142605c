# Lock-in receiver: simulation and sign-off targets

CONFIG := signoff/lockin.toml
PYTHON ?= python3
SIGNOFF ?= signoff
# mismatch seeds are trimmed at tt and at these corners, where the DAC step is smallest and largest
MISMATCH_CORNERS := ss_cold ff_hot
# parallel runs of the untrimmed and held mismatch benches at each corner; lower HELD_JOBS when the
# corners run side by side (make -j2 mismatch-corners HELD_JOBS=4), as each held run takes 60 min at most
UNTRIMMED_JOBS ?= 4
HELD_JOBS ?= 8

.PHONY: typ corners trim flow review test pending pytest signoff layout crossings powerup mismatch mismatch-tt mismatch-corners \
	$(addprefix mismatch-,$(MISMATCH_CORNERS)) model datasheet recovery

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

# offset-trim logic through the stock OpenROAD flow into build/flow, then slack at the slow and fast corners
flow:
	sh flow/run.sh build/flow

# Runs that CI does not reach, each writing its table in doc/. A case that fails stays in the table
# as failed, and the generator exits non-zero after writing a table with any miss or failure.
CROSSINGS := corners/crossings.toml
BLOCK_BENCHES := noise tia_loop servo_loop lpf_loop bias_startup lpf_gain
CI_CORNERS := tt,ss_cold,ff_hot
TONES := tone_hz=100,2000
# sim OUT ARGS: one signoff sim into build/OUT, with its summary and the commit it ran on beside it
sim = mkdir -p build/$(dir $(1)) && git describe --always --dirty > build/$(1).commit && \
	$(SIGNOFF) sim $(2) --out build/$(1) | tee build/$(1).log

# receiver and block benches at the crossings, and the receiver at 100 Hz and 2 kHz at the CI corners
crossings:
	$(call sim,crossings/receiver,$(CROSSINGS) receiver -j 1)
	$(call sim,crossings/tones,$(CONFIG) receiver --corner $(CI_CORNERS) --at $(TONES) -j 1)
	$(call sim,crossings/blocks,$(CROSSINGS) $(BLOCK_BENCHES) -j 4)
	$(PYTHON) doc/tables.py crossings

# whole receiver from a supply ramp with 0 and 10 uA of DC at the CI corners
powerup:
	$(call sim,powerup/run,$(CONFIG) receiver_powerup --corner $(CI_CORNERS) -j 2)
	$(PYTHON) doc/tables.py powerup

# whole receiver through a DC step, an overload and a light pulse at the CI corners
recovery:
	$(call sim,recovery/run,$(CONFIG) recovery_dc_step recovery_overload recovery_pulse --corner $(CI_CORNERS) -j 3)
	$(PYTHON) doc/tables.py recovery

# untrimmed offset over 32 seeds, and the trim over 8 seeds with its code held at 100 Hz to 2 kHz;
# then the same at the corners of the smallest and largest DAC step
mismatch: mismatch-tt mismatch-corners

mismatch-tt:
	$(call sim,mismatch/untrimmed,$(CONFIG) offset_untrimmed --corner tt --samples 32 -j $(UNTRIMMED_JOBS))
	$(call sim,mismatch/held,$(CONFIG) offset_held --corner tt --samples 8 -j $(HELD_JOBS))
	$(PYTHON) doc/tables.py mismatch

# At ss_cold and ff_hot the trim runs on seeds 1 to 8, the three largest untrimmed offsets and the
# seed nearest half a DAC step, which doc/tables.py picks from the untrimmed runs and the step.
# Seeds not picked end at once (offset_held.py reads OFFSET_SEEDS).
mismatch-corners: $(addprefix mismatch-,$(MISMATCH_CORNERS))
	$(call sim,mismatch/step_tt,$(CONFIG) lpf_gain --corner tt)
	$(PYTHON) doc/tables.py mismatch-corners

$(addprefix mismatch-,$(MISMATCH_CORNERS)): mismatch-%:
	$(call sim,mismatch/untrimmed_$*,$(CONFIG) offset_untrimmed --corner $* --samples 32 -j $(UNTRIMMED_JOBS))
	$(call sim,mismatch/step_$*,$(CONFIG) lpf_gain --corner $*)
	seeds=$$($(PYTHON) doc/tables.py seeds $*) && echo "trimmed seeds at $*: $$seeds" && \
	  export OFFSET_SEEDS=$$seeds && $(call sim,mismatch/held_$*,$(CONFIG) offset_held --corner $* --samples 32 -j $(HELD_JOBS))

# error-and-noise model at the CI corners, with the transistor runs that its records are checked
# against (5 uA, 100 Hz and the other end of the temperature range); make datasheet reads it
model: layout
	$(call sim,model/run,$(CONFIG) model --corner $(CI_CORNERS) --at records=1 -j 3)

test: pending pytest signoff

# the open items, printed first so that every run shows them; a missing list fails
pending:
	@echo "== open items (signoff/pending), none of them signed off"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; each must end in PASS or OPEN
signoff: layout
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  mkdir -p build && git describe --always --dirty > build/signoff-$$(basename $$config .toml).commit; \
	  $(SIGNOFF) run $$config; \
	done

# doc/datasheet.rst and its plots from the last make signoff and make model runs; needs matplotlib
datasheet:
	$(PYTHON) doc/datasheet.py
