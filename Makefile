# ==============================================================================
# Makefile    build, run and test orogen-ramp
# ==============================================================================
CONFIG  := signoff/ramp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt_1v80_27C
PYTHON  ?= python3
BUILD   := build

.PHONY: all setup rtl run test pytest signoff refshort crossings ring-clock model flow logic gmid clean

CROSSINGS := ss_1v62_m40C_rlow,ss_1v62_85C_rlow,ff_1v62_85C,ff_1v98_m40C_rhigh,ff_1v98_85C_rhigh,sf_1v62_m40C,fs_1v62_m40C
BLOCK_BENCHES := comparator shift_register bias array_inl
HOT_CROSSINGS := ss_1v62_85C_rlow,ff_1v62_85C,ff_1v98_85C_rhigh

all: rtl

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
# A Python that refuses installs of its own (an externally managed system
# Python) gets a virtual environment under build/, which stands first on PATH
# for every recipe, so that the benches' python3 is the same.
PACKAGES := numpy pytest matplotlib gdstk
IMPORTED := $(PYTHON) -c "import numpy, pytest, matplotlib, gdstk"
PIP      := -m pip install --quiet --disable-pip-version-check $(PACKAGES)
VENV     := $(BUILD)/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

setup:
	@$(IMPORTED) 2>/dev/null || $(PYTHON) $(PIP) 2>/dev/null || \
	    { $(PYTHON) -m venv --system-site-packages $(VENV) && $(VENV)/bin/python3 $(PIP); }
	$(IMPORTED)

# ------------------------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------------------------
rtl: $(BUILD)/rtl/ramp_controller.vvp

$(BUILD)/rtl/ramp_controller.vvp: rtl/ramp_controller.sv benches/ramp_controller_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s ramp_controller_cosim -o $@ $^

# ------------------------------------------------------------------------------
# Drawn array
# ------------------------------------------------------------------------------
# Always remade, because layout/ is also a folder and a planted fault patches
# the script in a copied tree.
.PHONY: layout
layout:
	mkdir -p $(BUILD)/layout
	$(PYTHON) layout/ramp_array.py $(BUILD)/layout/ramp_array.gds

# ------------------------------------------------------------------------------
# Whole circuit at one corner, with the ramp plotted
# ------------------------------------------------------------------------------
run: setup rtl layout
	signoff sim $(CONFIG) run --corner $(CORNER)
	$(PYTHON) doc/plot_ramp.py $(BUILD)/signoff/ramp.sim.run/spec/run/$(CORNER)/ramp_wave.txt doc/ramp_run.png
	$(PYTHON) doc/plot_timing.py $(BUILD)/signoff/ramp.sim.run/spec/run/$(CORNER)/ramp_wave.txt doc/ramp_timing.png

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
test: setup rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole and at the same time, each into
# its own log, which is printed once all have ended. A failure in one does not
# stop the others.
signoff: rtl layout
	mkdir -p $(BUILD)/logs
	for config in $(CONFIGS); do \
	    (signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1; \
	     echo $$? > $(BUILD)/logs/$$(basename $$config .toml).status) & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cat $(BUILD)/logs/$$name.log; \
	    [ "$$(cat $(BUILD)/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Longer runs, recorded in doc/design_review.rst
# ------------------------------------------------------------------------------
# Reference shorted (REFP = REFN): the search must end at code 0 with range_fault.
refshort: rtl layout
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0 --at vref=0

# Each block's shortest bench at the crossings of the supply, temperature and
# process ranges, recorded in doc/design_notes.rst.
crossings: rtl layout
	signoff sim benches/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --out $(BUILD)/crossings

# The ring and clock with CLK stopped low and high, and a fill at the slowest
# clock, at the three corners and the hot crossings, recorded in
# doc/design_notes.rst.
ring-clock:
	signoff sim -j 2 benches/crossings.toml ring_clock --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C,$(HOT_CROSSINGS) --out $(BUILD)/ring_clock

# The model's 40 samples, with the INL plot of the worst
model: setup rtl layout
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) doc/plot_model.py $(BUILD)/signoff/ramp.sim.model/spec/model doc/ramp_model_inl.png

# Controller alone: its self-checking bench and reset test, and the stock
# OpenROAD flow at the slow and fast corners.
logic:
	mkdir -p $(BUILD)/logic
	SIGNOFF_DIR=$(abspath $(BUILD)/logic) $(PYTHON) benches/logic.py

flow:
	mkdir -p $(BUILD)/flow
	SIGNOFF_DIR=$(abspath $(BUILD)/flow) $(PYTHON) benches/flow.py

gmid:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf $(BUILD)
