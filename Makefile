# GABLE true-time-delay channel

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= /usr/bin/python3

include mk/logic.mk
include mk/meas.mk
include mk/layout.mk
include mk/crossed.mk
include mk/seeds.mk

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
ifeq ($(strip $(FLOW_HOME)),)
$(error FLOW_HOME must name the flow folder of OpenROAD-flow-scripts)
endif

.PHONY: all views figures test signoff plots clean

all: views figures

views: logic-netlist layout

# channel figures at the typical corner
figures: views
	$(SIGNOFF) sim signoff/ttd.toml sparam --corner tt --samples 0
	$(SIGNOFF) sim signoff/ttd.toml power --corner tt

# The sign-off runs even when a measurement test fails, and the target fails after it.
test: views
	@status=0; \
	$(MAKE) -s meas-test || status=1; \
	$(MAKE) -s signoff || status=1; \
	exit $$status

signoff: views
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# README plots from the last sign-off run (needs gnuplot)
plots:
	tclsh scripts/plot_delay.tcl build/signoff/ttd/spec/sparam/tt doc

clean:
	rm -rf build
