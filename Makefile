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
#   make drift-mismatch            bench drift over the 10-draw mismatch run at ss_hot and ff_cold
#   make psrr-clocked              bench psrr_clocked over the 10-draw mismatch run at tt (hours)
#   make psrr-mismatch             bench psrr over the 10-draw mismatch run at ss_cold and ff_cold
#   make crossings                 each block's shortest bench at the five crossings (nominal draw)
#   make review-r2                 a planted replica OTA offset, seen in cal's tau at tt (a copy in build/)
#   make review-r5 / review-r10    rst_n part-way up the supply / overload, at every corner

BENCH ?= function
CORNER ?= tt
CONFIG := signoff/ruftune.toml
PYTHON ?= python3
VVP := build/rtl/ruftune_cosim.vvp

.PHONY: all rtl sim test signoff check synth dacstr results plots clean drift-mismatch psrr-clocked crossings review-r2 review-r5 review-r10 psrr-mismatch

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
	tclsh tests/test_settling.tcl
	tclsh tests/test_cache.tcl
	mkdir -p build
	tclsh cells/gen_dacstr.tcl build/dacstr.sp
	cmp -s build/dacstr.sp cells/dacstr.sp || { echo "cells/dacstr.sp differs from what cells/gen_dacstr.tcl types"; exit 1; }

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

synth:
	mkdir -p build/synth
	$(PYTHON) scripts/synth.py build/synth/response.txt
	tclsh scripts/synth_meas.tcl build/synth/response.txt

dacstr:
	tclsh cells/gen_dacstr.tcl

results:
	$(PYTHON) scripts/results_table.py "$(RUN)"

plots:
	$(PYTHON) scripts/plot_datasheet.py

clean:
	rm -rf build

# Recorded runs, outside CI (results in doc/, with the run named).
JOBS ?= 8
CROSSINGS := ff_hot_lowv ss_cold_rclow ff_hot_rchigh tt_lowv tt_highv
CROSSING_BENCHES := dac vcbuf_loop vcbuf_loop_ip startup ota_loop cal ac thd

# BENCH over the 10-draw mismatch run at each of CORNERS
mismatch = mkdir -p build/signoff; \
	for corner in $(2); do \
	    signoff sim $(CONFIG) $(1) --corner $$corner --samples 10 -j $(JOBS) --out build/signoff/$(1)_mismatch.$$corner \
	        > build/signoff/$(1)_mismatch.$$corner.log 2>&1; \
	    tail -n 6 build/signoff/$(1)_mismatch.$$corner.log; \
	done

drift-mismatch: rtl
	$(call mismatch,drift,ss_hot ff_cold)

psrr-clocked: rtl
	signoff sim $(CONFIG) psrr_clocked --corner tt --samples 10 -j $(JOBS) --out build/signoff/psrr_clocked

psrr-mismatch: rtl
	$(call mismatch,psrr,ss_cold ff_cold)

crossings: rtl
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done | \
	    xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/crossings.toml $$1 --corner $$0 --samples 0 -j 1 --out build/crossings/$$1.$$0 > build/crossings/$$1.$$0.log 2>&1; echo "$$0 $$1: exit $$?"'
	cat build/crossings/*.log

review-r2: rtl
	mkdir -p build
	tclsh tests/faults/review_r2.tcl > build/review_r2.txt 2>&1; status=$$?; cat build/review_r2.txt; exit $$status

# The design review's R5 (rst_n part-way up the supply) and R10 (overload at
# twice full scale): recorded runs at every corner, results in doc/.
CORNERS := tt ss_hot ss_cold ff_cold

review-r5: rtl
	mkdir -p build/review
	for corner in $(CORNERS); do echo $$corner; done | xargs -P $(JOBS) -I{} sh -c \
	    'signoff sim $(CONFIG) rst_partway --corner {} -j 1 --out build/review/r5.{} > build/review/r5.{}.log 2>&1; echo "{}: exit $$?"'
	grep -h "^rst_partway" build/review/r5.*.log

review-r10: rtl
	mkdir -p build/review
	for corner in $(CORNERS); do echo $$corner; done | xargs -P $(JOBS) -I{} sh -c \
	    'signoff sim $(CONFIG) overload --corner {} -j 1 --out build/review/r10.{} > build/review/r10.{}.log 2>&1; echo "{}: exit $$?"'
	grep -h "^overload" build/review/r10.*.log
