# Mismatch seeds beyond the locked twelve, outside CI:
#   make -j7 seeds
# signoff writes one mismatch deck a corner (sample 1, seed 1) and its
# ngspice start-up file. Each seed runs that deck with its own `.option
# seed`, in its own folder, and doc/seeds.txt collects every seed's figures
# and failures.

SEEDS := $(shell seq 13 40)
SEEDS_CORNERS := tt ss_hot
SEEDS_RUNS := $(foreach corner,$(SEEDS_CORNERS),$(foreach seed,$(SEEDS),build/seeds/$(corner)/seed_$(seed)/status))
SEEDS_SOURCES := signoff/ttd.toml layout/gmrc_cell.py benches/sparam.sp \
	$(wildcard ip/*.sp meas/*.tcl)

.PHONY: seeds

seeds: $(SEEDS_RUNS)
	tclsh scripts/seeds_summary.tcl build/seeds $(SEEDS_CORNERS) > build/seeds/summary.txt
	cp build/seeds/summary.txt doc/seeds.txt
	cat doc/seeds.txt

# The template run also simulates the nominal corner and two locked seeds.
build/seeds/template.%/done: $(SEEDS_SOURCES) | views
	rm -rf build/seeds/template.$*
	mkdir -p build/seeds
	$(SIGNOFF) sim signoff/ttd.toml sparam --corner $* --samples 2 \
	    --out build/seeds/template.$* > build/seeds/template.$*.log 2>&1 || true
	test -s build/seeds/template.$*/spec/sparam/$*_sample_1/run.sp
	grep -q '^\.option seed=1 ' build/seeds/template.$*/spec/sparam/$*_sample_1/run.sp
	touch $@

# A seed that fails still writes its status for the summary.
.SECONDEXPANSION:
build/seeds/%/status: build/seeds/template.$$(word 1,$$(subst /, ,$$*))/done
	@set -e; corner=$(word 1,$(subst /, ,$*)); seed=$(subst seed_,,$(word 2,$(subst /, ,$*))); \
	folder=build/seeds/$*; template=build/seeds/template.$$corner/spec/sparam/$${corner}_sample_1; \
	rm -rf $$folder; mkdir -p $$folder; \
	cp $$template/cells.spice $$folder/; \
	sed "s/^\.option seed=1 /.option seed=$$seed /" $$template/run.sp > $$folder/run.sp; \
	start=$$(date +%s); \
	( cd $$folder && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(CURDIR)/build/seeds/template.$$corner/spice ngspice -b run.sp > run.log 2>&1 ) && simulation=0 || simulation=$$?; \
	echo "seconds $$(( $$(date +%s) - start ))" > $$folder/status.part; \
	echo "simulation $$simulation" >> $$folder/status.part; \
	tclsh meas/sparam.tcl $$folder > $$folder/post.log 2>&1 && post=0 || post=$$?; \
	echo "post $$post" >> $$folder/status.part; \
	mv $$folder/status.part $$folder/status
