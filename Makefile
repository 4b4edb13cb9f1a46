SIGNOFF ?= signoff
CONFIG := signoff/sumflash.toml
MODE ?= fast

ifeq ($(MODE),fast)
AT := --at mode=1 --at fclk=4e8
ROWS := function_typ_fast power_fast
else ifeq ($(MODE),lp)
AT := --at mode=0 --at fclk=1e8
ROWS := function_typ_lp power_lp
else
$(error MODE is fast or lp)
endif

.PHONY: all typ cal powerup test clean

all: rtl

include mk/logic.mk
include mk/layout.mk
include mk/sweeps.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/model.mk

# WHOLE CONVERTER AT TYPICAL
# The post script of the convert bench prints the sampled codes into its own log. signoff sim
# judges the other mode's rows on this run too (power_lp on a fast run) and then exits 1, so the
# recipe prints the codes first and then requires the rows of this mode alone. --schematic keeps
# the hand-written slice here once the slice's layout key is in the configuration.
typ: rtl $(SLICE_LVS)
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) convert --corner typ --schematic $(AT) | tee build/typ_$(MODE).log
	@cat build/signoff/sumflash.sim.convert/spec/convert/*/post.log
	@for row in $(ROWS); do \
	  grep -q "^row $$row, met" build/typ_$(MODE).log || { echo "make typ: row $$row not met"; exit 1; }; \
	done
	@echo "make typ: $(ROWS) met"

cal: rtl
	$(SIGNOFF) sim $(CONFIG) cal --corner typ $(AT)

# POWER-UP WITH CALIBRATION
# VDDA ramps from 0 in 1 us, RST_N rises 2 us after 90 %; two mismatch seeds, whose trim codes
# compare with those of the thresholds runs at the same corner and seeds.
powerup: rtl
	$(SIGNOFF) sim $(CONFIG) powerup --corner typ --samples 2 $(AT)

# TESTS AND SIGN-OFF
test: rtl slice-netlist
	bash scripts/test.sh

clean:
	rm -rf build
