# ==============================================================================
# Makefile    build, run and test orogen-ramp
# ==============================================================================
CONFIG  := signoff/ramp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt_1v80_27C
JOBS    ?= 2
PYTHON  ?= python3
BUILD   := build
PLOTS   := $(BUILD)/plots
RUNS    ?= $(BUILD)/signoff/ramp

.PHONY: help setup corner rtl layout run test pytest signoff figures refshort crossings \
        trim-ss ring-clock model logic flow gmid clean

CROSSINGS := ss_1v62_m40C_rlow,ss_1v62_85C_rlow,ff_1v62_85C,ff_1v98_m40C_rhigh,ff_1v98_85C_rhigh,sf_1v62_m40C,fs_1v62_m40C
BLOCK_BENCHES := comparator shift_register bias array_inl divider_buffer model
HOT_CROSSINGS := ss_1v62_85C_rlow,ff_1v62_85C,ff_1v98_85C_rhigh

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
help:
	@echo "Normal use:"
	@echo "  make run        whole circuit at CORNER (default tt_1v80_27C), plots into $(PLOTS)/"
	@echo "  make test       what CI runs: pytest, then signoff run on every configuration"
	@echo "Single parts:"
	@echo "  make setup      Python packages (NumPy, pytest, matplotlib, gdstk)"
	@echo "  make rtl        controller for the co-simulation"
	@echo "  make layout     the array's GDS, into $(BUILD)/layout/"
	@echo "  make pytest     the measurement and host tests alone"
	@echo "  make signoff    signoff run on every configuration alone"
	@echo "  make model      the model's 40 samples at CORNER, INL plot into $(PLOTS)/"
	@echo "  make logic      controller bench and reset test, into $(BUILD)/logic/"
	@echo "  make flow       controller through the OpenROAD flow, into $(BUILD)/flow/"
	@echo "  make figures    the datasheet's plots in doc/, from the runs under RUNS"
	@echo "                  (default $(RUNS), left by make test)"
	@echo "Longer runs, recorded in doc/:"
	@echo "  make crossings  each block's shortest bench at the seven crossings"
	@echo "  make refshort   the search with REFP = REFN at CORNER"
	@echo "  make trim-ss    the trim bench's 8 mismatch samples at ss_1v62_m40C"
	@echo "  make ring-clock the ring with the clock stopped and at 1 MHz"
	@echo "  make gmid       the gm/ID tables under sizing/"
	@echo "  make clean      removes $(BUILD)/"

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

# signoff sim empties its output folder before it reads the corner, so a
# mistyped corner is refused here first.
corner:
	@$(PYTHON) benches/corners.py $(CORNER) > /dev/null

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
layout: setup
	mkdir -p $(BUILD)/layout
	$(PYTHON) layout/ramp_array.py $(BUILD)/layout/ramp_array.gds

# ------------------------------------------------------------------------------
# Whole circuit at one corner, with the ramp plotted
# ------------------------------------------------------------------------------
RUN_FOLDER := $(BUILD)/signoff/ramp.sim.run/spec/run/$(CORNER)

run: corner setup rtl layout
	@echo "Whole circuit at $(CORNER): about 7.5 minutes on a quiet machine."
	signoff sim $(CONFIG) run --corner $(CORNER)
	mkdir -p $(PLOTS)
	$(PYTHON) doc/plot_ramp.py $(RUN_FOLDER)/ramp_wave.txt $(PLOTS)/ramp_run_$(CORNER).png $(CORNER)
	$(PYTHON) doc/plot_timing.py $(RUN_FOLDER)/ramp_wave.txt $(PLOTS)/ramp_timing_$(CORNER).png $(CORNER)
	@echo "The array was simulated from its extracted layout and the other blocks from"
	@echo "their schematics. signoff calls every row schematic, because ramp.toml is of"
	@echo "kind models. Plots: $(PLOTS)/ramp_run_$(CORNER).png, ramp_timing_$(CORNER).png"

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
test: setup rtl pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole and at the same time, each into
# its own log, which is printed once all have ended. A failure in one does not
# stop the others. The cores are shared out rather than given whole to each,
# because runs side by side slow each other down through the memory they
# share: a whole-circuit run holds about 1.5 GB. With 8 cores given to
# signoff/ramp.toml and 1 to signoff/array.toml on 8, CI took 271 CPU minutes
# and 40.5 minutes of wall time, against 187 and 34.3 with 6 and 2 (design
# notes, 4.5).
CORES       := $(shell nproc)
ARRAY_CORES := $(if $(filter 1 2 3 4,$(CORES)),1,2)
RAMP_CORES  := $(shell echo $$(( $(CORES) - $(ARRAY_CORES) > 2 ? $(CORES) - $(ARRAY_CORES) : 2 )))

signoff: rtl layout
	mkdir -p $(BUILD)/logs
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cores=$$([ $$name = array ] && echo $(ARRAY_CORES) || echo $(RAMP_CORES)); \
	    (signoff run -j $$cores $$config > $(BUILD)/logs/$$name.log 2>&1; \
	     echo $$? > $(BUILD)/logs/$$name.status) & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cat $(BUILD)/logs/$$name.log; \
	    [ "$$(cat $(BUILD)/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# Drawn from a signoff run of ramp.toml (make test), never by make run.
figures: setup layout
	$(PYTHON) doc/plot_ramp.py $(RUNS)/spec/run/tt_1v80_27C/ramp_wave.txt doc/ramp_run.png tt_1v80_27C
	$(PYTHON) doc/plot_timing.py $(RUNS)/spec/run/tt_1v80_27C/ramp_wave.txt doc/ramp_timing.png tt_1v80_27C
	$(PYTHON) doc/plot_model.py $(RUNS)/spec/model doc/ramp_model_inl.png
	$(PYTHON) layout/plot_array.py $(BUILD)/layout/ramp_array.gds doc/ramp_array.png

# ------------------------------------------------------------------------------
# Longer runs, recorded in doc/design_review.rst and doc/design_notes.rst
# ------------------------------------------------------------------------------
# Reference shorted (REFP = REFN): the search must end at code 0 with range_fault.
refshort: corner rtl layout
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0 --at vref=0

# Each block's shortest bench at the crossings of the supply, temperature and
# process ranges, recorded in doc/design_notes.rst.
crossings: rtl layout
	signoff sim benches/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --out $(BUILD)/crossings

# The trim bench's 8 mismatch samples at ss_1v62_m40C, where the landing has
# the least room, and its nominal run with REFN = 0 V. JOBS whole-circuit runs
# go at a time.
trim-ss: rtl layout
	signoff sim $(CONFIG) trim --corner ss_1v62_m40C --samples 8 -j $(JOBS) --out $(BUILD)/trim-ss

# The ring and clock with CLK stopped low and high, and a fill at the slowest
# clock, at the three corners and the hot crossings, recorded in
# doc/design_notes.rst.
ring-clock: rtl layout
	signoff sim -j $(JOBS) benches/crossings.toml ring_clock --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C,$(HOT_CROSSINGS) --out $(BUILD)/ring_clock

# The model's 40 samples, with the INL plot of the worst
model: corner setup rtl layout
	signoff sim $(CONFIG) model --corner $(CORNER)
	mkdir -p $(PLOTS)
	$(PYTHON) doc/plot_model.py $(BUILD)/signoff/ramp.sim.model/spec/model $(PLOTS)/ramp_model_inl.png

# Controller alone: its self-checking bench and reset test, and the stock
# OpenROAD flow at the slow and fast corners.
logic:
	mkdir -p $(BUILD)/logic
	SIGNOFF_DIR=$(abspath $(BUILD)/logic) $(PYTHON) benches/logic.py

flow:
	mkdir -p $(BUILD)/flow
	SIGNOFF_DIR=$(abspath $(BUILD)/flow) $(PYTHON) benches/flow.py

gmid: setup
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf $(BUILD)
