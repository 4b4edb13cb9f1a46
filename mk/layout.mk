# DRAWN SLICE

KLAYOUT ?= klayout
PYTHON ?= python3
JOBS ?=                   # -j N limits the parallel tool runs

SLICE_GDS := build/layout/slice.gds
SLICE_PNG := doc/slice_layout.png
SLICE_LVS := build/layout/slice_lvs.spice
SLICE_NETLIST := build/layout/slice_pex.spice
SLICE_SPICE := $(addprefix spice/,slice.spice preamp.spice dda.spice dda_cell.spice gain.spice gain_cell.spice \
               trimdac.spice latch.spice srlatch.spice)
KLAYOUT_KIT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: slice-gds slice-netlist slice-png slice-rules slice-pex

# The kit's PCells are found through KLAYOUT_PATH and run one at a time in one KLayout process.
slice-gds: $(SLICE_LVS)
	$(KLAYOUT_KIT) $(KLAYOUT) -zz -r layout/slice.py

# The slice's blocks in one file, the schematic that the layout is matched against
$(SLICE_LVS): $(SLICE_SPICE)
	@mkdir -p $(@D)
	cat $^ > $@

# Magic's extraction holds a device for every finger. The converter configuration simulates it
# with the parallel fingers merged into one device of ng fingers each, which halves its CPU and
# draws one mismatch error for the total width. The kit's models keep the outer fringe of one
# finger only at any ng, so the script adds the fringe of the others as capacitors from the
# kit's cards; the delays then agree with those of Magic's netlist within 0.5 % (design notes,
# Drawn slice).
slice-netlist: slice-gds
	$(SIGNOFF) extract signoff/slice.toml slice
	$(PYTHON) scripts/merge_fingers.py build/extracted/slice.spice $(SLICE_NETLIST)

slice-png:
	$(KLAYOUT_KIT) $(KLAYOUT) -zz -rd png=$(SLICE_PNG) -r layout/slice.py

# LU.b and the wide-line space rules, measured by the project's own script
slice-rules: slice-gds
	$(PYTHON) scripts/layout_rules.py $(SLICE_GDS)

# DRC, LVS and capacitance extraction of the slice, then its delay row at every corner
slice-pex: slice-rules
	$(SIGNOFF) run $(JOBS) signoff/slice.toml
