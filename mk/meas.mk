# Measurement scripts: tcltest suite

TCLSH ?= tclsh

.PHONY: meas-test
meas-test:
	$(TCLSH) tests/all.tcl
