# ==============================================================================
# Makefile    build, run and test orogen-ramp
# ==============================================================================
CONFIG  := signoff/ramp.toml
CORNER  ?= tt_1v80_27C
PYTHON  ?= python3
BUILD   := build

.PHONY: all rtl run test pytest signoff refshort gmid clean

all: rtl

# ------------------------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------------------------
rtl: $(BUILD)/rtl/ramp_controller.vvp

$(BUILD)/rtl/ramp_controller.vvp: rtl/ramp_controller.sv benches/ramp_controller_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s ramp_controller_cosim -o $@ $^

# ------------------------------------------------------------------------------
# Whole circuit at one corner, with the ramp plotted
# ------------------------------------------------------------------------------
run: rtl
	signoff sim $(CONFIG) run --corner $(CORNER)
	$(PYTHON) doc/plot_ramp.py $(BUILD)/signoff/ramp.sim.run/spec/run/$(CORNER)/ramp_wave.txt doc/ramp_run.png

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Longer runs, recorded in doc/design_review.rst
# ------------------------------------------------------------------------------
# Reference shorted (REFP = REFN): the search must end at code 0 with range_fault.
refshort: rtl
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0 --at vref=0

gmid:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf $(BUILD)
