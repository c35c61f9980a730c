# Ruftune: build, tests and sign-off.
#   make rtl                       the logic for d_cosim (build/rtl/ruftune_cosim.vvp)
#   make sim BENCH=ac CORNER=tt    one bench at one corner, through signoff sim
#   make test                      the project's own tests (measurements, decks)
#   make signoff                   the whole sign-off run
#   make check                     test, then signoff: the test command of the README and CI
#   make synth                     the rounding script's response against the ideal
#   make dacstr                    type out cells/dacstr.sp again from its generator
#   make results RUN="..."         the README's results table from the last whole sign-off run
#   make plots                     doc/response.png from the last whole sign-off run

BENCH ?= function
CORNER ?= tt
CONFIG := signoff/ruftune.toml
PYTHON ?= python3
VVP := build/rtl/ruftune_cosim.vvp

.PHONY: all rtl sim test signoff check synth dacstr drift results plots clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/ruftune_cosim.sv rtl/ruftune_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s ruftune_cosim rtl/ruftune_cosim.sv rtl/ruftune_ctrl.sv

sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	tclsh tests/test_meas.tcl
	tclsh tests/test_draws.tcl
	$(PYTHON) cells/gen_dacstr.py | cmp -s - cells/dacstr.sp || { echo "cells/dacstr.sp differs from what cells/gen_dacstr.py types"; exit 1; }

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

synth:
	mkdir -p build/synth
	$(PYTHON) scripts/synth.py build/synth/response.txt
	tclsh scripts/synth_meas.tcl build/synth/response.txt

dacstr:
	$(PYTHON) cells/gen_dacstr.py > cells/dacstr.sp

results:
	$(PYTHON) scripts/results_table.py "$(RUN)"

plots:
	$(PYTHON) scripts/plot_datasheet.py

clean:
	rm -rf build

# The second review's case 1: the rcell's resistance at a frozen vc over
# temperature (calibrated at 85 C, run at -20 C): a recorded run, no row.
drift:
	signoff sim $(CONFIG) temp_drift --corner ss_hot
