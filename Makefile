# sitclk build, tests and sign-off
SHELL := /bin/bash
export TMPDIR ?= /tmp
PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/cosim
RTL := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.v
# en holds the logic in reset from time zero with no edge on it, so Verilator must take X to 0
# as an edge, as event-driven simulators do, or the reset values never reach the outputs.
VLFLAGS := --top-module cal_ctrl_cosim -Wall -Wno-fatal --x-initial-edge

.PHONY: all cosim test lock pll-accuracy pll-accuracy-ci pll-accuracy-tight signoff clean layout layout-png extract

all: cosim extract

cosim: $(COSIM)/cal_ctrl_cosim.so $(COSIM)/cal_ctrl_short.so

# Product timing: LOCK_WAIT = 128, SETTLE = 12, QUIET = 32
$(COSIM)/cal_ctrl_cosim.so: $(RTL)
	rm -rf $(COSIM)/product && mkdir -p $(COSIM)/product
	cd $(COSIM)/product && ngspice vlnggen -- $(VLFLAGS) $(abspath rtl/cal_ctrl_cosim.v) $(abspath rtl/cal_ctrl.sv)
	cp $(COSIM)/product/cal_ctrl_cosim.so $@

# Bench timing for the cal bench, which holds vctrl and ties slip high, so the search starts at
# the short time-out
$(COSIM)/cal_ctrl_short.so: $(RTL)
	rm -rf $(COSIM)/short && mkdir -p $(COSIM)/short
	cd $(COSIM)/short && ngspice vlnggen -- $(VLFLAGS) -GLOCK_WAIT=24 -GSETTLE=4 $(abspath rtl/cal_ctrl_cosim.v) $(abspath rtl/cal_ctrl.sv)
	cp $(COSIM)/short/cal_ctrl_cosim.so $@

# Every drawn block has its Magic script in layout/ and its own configuration in signoff/.
# Each script writes build/mag/BLOCK/ and build/gds/BLOCK.gds.
DRAWN := cp_core comparator vco

layout: $(DRAWN:%=layout-%)

# Magic exits 0 even when its script fails, so the GDS is checked instead
layout-%: layout/%.tcl layout/common.tcl
	mkdir -p $(BUILD)
	rm -f $(BUILD)/gds/$*.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl < /dev/null > $(BUILD)/layout_$*.log 2>&1 || true
	test -s $(BUILD)/gds/$*.gds || { tail -20 $(BUILD)/layout_$*.log; exit 1; }

# The simulated netlists: Magic's extraction through signoff, with the parallel fingers of
# each device merged into one multi-finger device (cp_core: about 90 devices instead of 450).
# Every extracted capacitor is kept.
extract: $(DRAWN:%=extract-%)

extract-%: layout-%
	rm -f $(BUILD)/extracted/$*.spice $(BUILD)/extracted/$*_merged.spice
	signoff extract signoff/$*.toml -D extracted_netlist= --to $(BUILD)/extracted
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/$*.spice $(BUILD)/extracted/$*_merged.spice

layout-png: layout
	for block in $(DRAWN); do $${PYTHON_EXE:-python3} doc/plot_layout.py $$block || exit 1; done

# Datasheet plots from a sign-off run's folder. The model plots come last, because an
# older run has no model outputs and stops make there.
RUN ?= build/signoff/sitclk

.PHONY: plots
plots:
	$(PYTHON) doc/plot_lock.py $(RUN)
	$(PYTHON) doc/plot_mismatch.py $(RUN)
	$(PYTHON) doc/plot_vco.py $(RUN)
	$(PYTHON) doc/plot_loop_gain.py $(RUN)
	$(PYTHON) doc/plot_ripple.py $(RUN)
	$(PYTHON) doc/plot_phase_noise.py $(RUN)

test: cosim
	$(PYTHON) -m pytest -q tests

# The main job: the whole loop at the typical corner
lock: cosim extract
	signoff sim signoff/sitclk.toml pll --corner tt

# CI's pll options against a tight run at tt (make -j2 runs the two side by side)
ACCURACY := $(BUILD)/pll-accuracy

pll-accuracy: pll-accuracy-ci pll-accuracy-tight
	$(PYTHON) scripts/pll_accuracy.py $(ACCURACY)/ci $(ACCURACY)/tight

pll-accuracy-ci: cosim extract
	signoff sim signoff/sitclk.toml pll --corner tt --out $(ACCURACY)/ci

pll-accuracy-tight: cosim extract
	signoff sim signoff/sitclk.toml pll --corner tt --at reltol_set=1e-4 --at step_ceiling=100p --out $(ACCURACY)/tight

# The model bench's ripple run at tt, at reltol 1e-6 and again with reltol and the step
# halved. Each run is a whole model bench, so make -j2 runs the two side by side.
RIPPLE_ACCURACY := $(BUILD)/ripple-accuracy

.PHONY: ripple-accuracy ripple-accuracy-normal ripple-accuracy-halved
ripple-accuracy: ripple-accuracy-normal ripple-accuracy-halved
	$(PYTHON) scripts/ripple_accuracy.py $(RIPPLE_ACCURACY)/normal $(RIPPLE_ACCURACY)/halved

ripple-accuracy-normal: extract
	signoff sim signoff/sitclk.toml model --corner tt --out $(RIPPLE_ACCURACY)/normal

ripple-accuracy-halved: extract
	signoff sim signoff/sitclk.toml model --corner tt --at ripple_reltol=5e-7 --at ripple_step=5e-10 --out $(RIPPLE_ACCURACY)/halved

# The ripple runs at 1.5 us, each read again over the windows that the bench's shorter runs use
RIPPLE_CORNER ?= tt
.PHONY: ripple-windows
ripple-windows: extract
	signoff sim signoff/sitclk.toml model --corner $(RIPPLE_CORNER) --at balance_stop=1.5e-6 --at ripple_stop=1.5e-6 --out $(RIPPLE_ACCURACY)/long_$(RIPPLE_CORNER)
	$(PYTHON) scripts/ripple_accuracy.py --windows $(RIPPLE_ACCURACY)/long_$(RIPPLE_CORNER)

signoff: cosim extract
	signoff run signoff/sitclk.toml

# cal_ctrl's self-checking bench and reset test, and its stock OpenROAD flow
.PHONY: logic flow
logic:
	benches/logic/run.sh

flow:
	flow/run_flow.sh

# One trim code read at vcal 0.6 and 1.1 V: the cal bench at tt, seeds 1 and 2, with device
# bypass as in CI and with it off
.PHONY: cal-windows
cal-windows: cosim extract
	signoff sim signoff/sitclk.toml cal --corner tt --at vcal=0.6,1.1 --samples 2 -j 2 --out $(BUILD)/cal-windows/ci
	signoff sim signoff/sitclk.toml cal --corner tt --at vcal=0.6,1.1 --at bypass_set=0 --samples 2 -j 2 --out $(BUILD)/cal-windows/tight
	$(PYTHON) scripts/cal_windows.py $(BUILD)/cal-windows/ci
	$(PYTHON) scripts/cal_windows.py $(BUILD)/cal-windows/tight

# Block benches at the crossed corners, outside CI
.PHONY: crossed
crossed: cosim extract
	signoff run corners/crossed.toml -j 2 --out $(BUILD)/crossed/run

# The whole loop at the crossed supply corners, outside CI: the slow cold die at the high
# supply and the fast hot die at the low one. make -j2 runs the two side by side, each
# about 50 CPU-minutes. The last rule prints each run's supply as simulated and its figures.
CROSSED_LOOP := $(BUILD)/crossed-loop
CROSSED_FIGURES := lock_us|spo_signed_ps|spo_stderr_ps|freq_error_pct|freq_stderr_pct|trim
.PHONY: crossed-loop crossed-loop-ss-cold-1v98 crossed-loop-ff-hot-1v62
crossed-loop: crossed-loop-ss-cold-1v98 crossed-loop-ff-hot-1v62
	@for run in $(CROSSED_LOOP)/ss_cold_1v98 $(CROSSED_LOOP)/ff_hot_1v62; do \
	    echo "$$run"; \
	    grep -h '^\.param vdd=' $$run/spec/pll/*/run.sp; \
	    grep -hE '^($(CROSSED_FIGURES)) = ' $$run/spec/pll/*/post.log; \
	    grep -h 'Total analysis time' $$run/spec/pll/*/run.log; \
	done

crossed-loop-ss-cold-1v98: cosim extract
	signoff sim signoff/sitclk.toml pll --corner ss_cold --at vdd=1.98 --out $(CROSSED_LOOP)/ss_cold_1v98

crossed-loop-ff-hot-1v62: cosim extract
	signoff sim signoff/sitclk.toml pll --corner ff_hot --at vdd=1.62 --out $(CROSSED_LOOP)/ff_hot_1v62

clean:
	rm -rf $(BUILD)

# The jitter estimate against a seeded transient-noise run of the vco alone at tt, outside CI
# (about 30 CPU-minutes). doc/jitter_check.md records the result.
.PHONY: jitter-check
jitter-check:
	signoff sim benches/jitter_check.toml tran_noise --corner tt --out $(BUILD)/jitter-check

# The whole loop once at tight options (reltol 1e-4, 100 ps) on the ss, -40 C die, outside CI:
# at 1.62 V for the frequency error after the shortened settle, at 1.98 V for the offset beside
# the loose crossed run. Each takes about 100 CPU-minutes, so make -j2 runs the two side by side.
TIGHT_LOOP := $(BUILD)/tight-loop
.PHONY: tight-loop tight-loop-ss-cold tight-loop-ss-cold-1v98
tight-loop: tight-loop-ss-cold tight-loop-ss-cold-1v98
	@for run in $(TIGHT_LOOP)/ss_cold $(TIGHT_LOOP)/ss_cold_1v98; do \
	    echo "$$run"; \
	    grep -h '^\.param vdd=' $$run/spec/pll/*/run.sp; \
	    grep -hE '^($(CROSSED_FIGURES)|settling_error_pct|ready_us|lock_delay_us|sim_us) = ' $$run/spec/pll/*/post.log $$run/spec/pll/*/run.log; \
	    grep -h 'Total analysis time' $$run/spec/pll/*/run.log; \
	done

tight-loop-ss-cold: cosim extract
	signoff sim signoff/sitclk.toml pll --corner ss_cold --at reltol_set=1e-4 --at step_ceiling=100p --out $(TIGHT_LOOP)/ss_cold

tight-loop-ss-cold-1v98: cosim extract
	signoff sim signoff/sitclk.toml pll --corner ss_cold --at vdd=1.98 --at reltol_set=1e-4 --at step_ceiling=100p --out $(TIGHT_LOOP)/ss_cold_1v98
