# gmrc_cell layout and its plot, drawn by KLayout from the kit's PCells

KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-plot

# The script takes a second, so it always runs and a patched copy never
# keeps a stale GDS.
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/gmrc_cell.py

layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/plot.py
