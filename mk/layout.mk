# DRAWN SLICE

KLAYOUT ?= klayout

SLICE_GDS := build/layout/slice.gds

.PHONY: slice-gds slice-pex

# The kit's PCells are found through KLAYOUT_PATH and run one at a time in one KLayout process.
slice-gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/slice.py

# DRC, LVS and capacitance extraction of the slice, then its delay row at every corner
slice-pex: slice-gds
	$(SIGNOFF) run signoff/slice.toml
