# GABLE true-time-delay channel

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= /usr/bin/python3

include mk/logic.mk
include mk/meas.mk

.PHONY: all views figures test signoff clean

all: views figures

views: logic-netlist

# channel figures at the typical corner
figures: views
	$(SIGNOFF) sim signoff/ttd.toml sparam --corner tt --samples 0
	$(SIGNOFF) sim signoff/ttd.toml power --corner tt

test: views meas-test signoff

signoff: views
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
