# sitclk build, tests and sign-off
SHELL := /bin/bash
export TMPDIR ?= /tmp
PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/cosim
RTL := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.v
VLFLAGS := --top-module cal_ctrl_cosim -Wall -Wno-fatal

.PHONY: all cosim test lock pll-accuracy pll-accuracy-ci pll-accuracy-tight signoff clean layout layout-png extract

all: cosim extract

cosim: $(COSIM)/cal_ctrl_cosim.so $(COSIM)/cal_ctrl_short.so

# Product timing: LOCK_WAIT = 128, SETTLE = 36
$(COSIM)/cal_ctrl_cosim.so: $(RTL)
	rm -rf $(COSIM)/product && mkdir -p $(COSIM)/product
	cd $(COSIM)/product && ngspice vlnggen -- $(VLFLAGS) $(abspath rtl/cal_ctrl_cosim.v) $(abspath rtl/cal_ctrl.sv)
	cp $(COSIM)/product/cal_ctrl_cosim.so $@

# Bench timing for the cal bench, where the bench holds vctrl and no lock wait is needed
$(COSIM)/cal_ctrl_short.so: $(RTL)
	rm -rf $(COSIM)/short && mkdir -p $(COSIM)/short
	cd $(COSIM)/short && ngspice vlnggen -- $(VLFLAGS) -GLOCK_WAIT=24 -GSETTLE=4 $(abspath rtl/cal_ctrl_cosim.v) $(abspath rtl/cal_ctrl.sv)
	cp $(COSIM)/short/cal_ctrl_cosim.so $@

# Magic exits 0 even when its script fails, so the GDS is checked instead
layout:
	mkdir -p $(BUILD)
	rm -f $(BUILD)/gds/cp_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cp_core.tcl < /dev/null > $(BUILD)/layout.log 2>&1 || true
	test -s $(BUILD)/gds/cp_core.gds || { tail -20 $(BUILD)/layout.log; exit 1; }

# The simulated netlist: Magic's extraction through signoff, with the parallel fingers of
# each device merged into one multi-finger device, so that ngspice evaluates about 90
# devices instead of 450. Every extracted capacitor is kept.
extract: layout
	rm -f $(BUILD)/extracted/cp_core.spice $(BUILD)/extracted/cp_core_merged.spice
	signoff extract signoff/cp_core.toml -D extracted_netlist= --to $(BUILD)/extracted
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/cp_core.spice $(BUILD)/extracted/cp_core_merged.spice

layout-png: layout
	$${PYTHON_EXE:-python3} doc/plot_layout.py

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

signoff: cosim extract
	signoff run signoff/sitclk.toml

# Block benches at the crossed corners, outside CI
.PHONY: crossed
crossed: cosim extract
	signoff run corners/crossed.toml -j 2 --out $(BUILD)/crossed/run

clean:
	rm -rf $(BUILD)
