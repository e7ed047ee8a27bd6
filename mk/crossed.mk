# Block benches at the crossed corners of corners/crossed.toml, outside CI:
#   make -j7 crossed
# Each run has its own folder and log in build/crossed; the summary lists
# every figure and row verdict that signoff printed.

SIGNOFF ?= signoff
CROSSED_CONFIG := corners/crossed.toml
CROSSED_CORNERS := ss_cold_hv ff_hot_lv ff_cold_lv ss_hot_rc_fast ss_cold_rc_fast \
	ff_hot_rc_slow ff_cold_rc_slow sf_cold fs_hot
CROSSED_BENCHES := sparam lcline gmrc startup stability power
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench).$(corner).log))

.PHONY: crossed

crossed: $(CROSSED_RUNS)
	tclsh scripts/crossed_summary.tcl $(CROSSED_RUNS) > build/crossed/summary.txt
	cat build/crossed/summary.txt

# A run is made again when a circuit, bench or measurement changes. One that
# fails still leaves its log for the summary.
CROSSED_SOURCES := $(CROSSED_CONFIG) signoff/ttd.toml layout/gmrc_cell.py \
	$(wildcard ip/*.sp benches/*.sp meas/*.tcl)

build/crossed/%.log: $(CROSSED_SOURCES)
	@mkdir -p build/crossed
	$(SIGNOFF) sim $(CROSSED_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	    --samples 0 --out build/crossed/$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@
