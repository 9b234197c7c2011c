# sitclk build, tests and sign-off
SHELL := /bin/bash
export TMPDIR ?= /tmp
PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/cosim
RTL := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.v
VLFLAGS := --top-module cal_ctrl_cosim -Wall -Wno-fatal

.PHONY: all cosim test lock pll-accuracy pll-accuracy-ci pll-accuracy-tight signoff clean

all: cosim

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

test: cosim
	$(PYTHON) -m pytest -q tests

# The main job: the whole loop at the typical corner
lock: cosim
	signoff sim signoff/sitclk.toml pll --corner tt

# CI's pll options against a tight run at tt (make -j2 runs the two side by side)
ACCURACY := $(BUILD)/pll-accuracy

pll-accuracy: pll-accuracy-ci pll-accuracy-tight
	$(PYTHON) scripts/pll_accuracy.py $(ACCURACY)/ci $(ACCURACY)/tight

pll-accuracy-ci: cosim
	signoff sim signoff/sitclk.toml pll --corner tt --out $(ACCURACY)/ci

pll-accuracy-tight: cosim
	signoff sim signoff/sitclk.toml pll --corner tt --at reltol_set=1e-4 --at step_ceiling=100p --out $(ACCURACY)/tight

signoff: cosim
	signoff run signoff/sitclk.toml

clean:
	rm -rf $(BUILD)
