# CORNER AND MISMATCH SWEEPS
# Outside CI for their cost. Each step keeps the log of its signoff sim run, the CPU of every
# ngspice run under it and the commit it ran on in build/sweeps, and its runs in
# build/signoff/sweep.STEP. A step that misses a row or loses a run goes on to the next one,
# and doc/results.rst is written from whatever the steps left.

SWEEPS   := build/sweeps
CROSSING := sweeps/crossings.toml
JOBS     ?= 3
TAG      ?=
THRESHOLD_SAMPLES ?= 6
THRESHOLD_SEED    ?= 0

LOCKED_CORNERS   := typ,slow_cold,fast_hot
CROSSING_CORNERS := slow_cold,slow_hot,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives
SHORT_BENCHES    := delay noise headroom startup startup_release

CORNER_STEPS := crossings_short crossings_offset crossings_trim crossings_thresholds corners_short corners_thresholds \
                corners_convert corners_convert_switch
MC_STEPS     := mc_offset mc_thresholds

corners_short          := $(CONFIG) $(SHORT_BENCHES) offset trim --corner $(LOCKED_CORNERS)
corners_thresholds     := $(CONFIG) thresholds --corner $(LOCKED_CORNERS)
crossings_short        := $(CROSSING) $(SHORT_BENCHES) --corner $(CROSSING_CORNERS)
crossings_offset       := $(CROSSING) offset --corner $(CROSSING_CORNERS) --samples 2
crossings_trim         := $(CROSSING) trim --corner $(CROSSING_CORNERS) --samples 3
crossings_thresholds   := $(CROSSING) thresholds --corner $(CROSSING_CORNERS) --samples 2
corners_convert        := $(CONFIG) convert --corner $(LOCKED_CORNERS)
corners_convert_switch := $(CONFIG) convert_switch --corner $(LOCKED_CORNERS) --at mode=0 --at fclk=1e8
mc_offset              := $(CONFIG) offset --corner typ --samples 200
mc_thresholds          := $(CONFIG) thresholds --corner typ --samples $(THRESHOLD_SAMPLES) --seed $(THRESHOLD_SEED)

.PHONY: corners mc results $(CORNER_STEPS) $(MC_STEPS)

corners: rtl
	@$(MAKE) --no-print-directory $(CORNER_STEPS); $(MAKE) --no-print-directory results

mc: rtl
	@$(MAKE) --no-print-directory $(MC_STEPS); $(MAKE) --no-print-directory results

# signoff sim runs up to JOBS samples at once, one ngspice thread each. TAG (+NAME) keeps the
# record of a part of a step, such as one corner of it, beside the others.
$(CORNER_STEPS) $(MC_STEPS):
	@mkdir -p $(SWEEPS)
	@{ echo "command: $(SIGNOFF) sim $($@) -j $(JOBS)"; \
	   echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches meas rtl signoff sweeps || echo ' with local changes')"; } > $(SWEEPS)/$@$(TAG).log
	-python3 scripts/cpu_watch.py $(SWEEPS)/$@$(TAG).csv -- \
	  $(SIGNOFF) sim $($@) -j $(JOBS) --out build/signoff/sweep.$@$(TAG) >> $(SWEEPS)/$@$(TAG).log 2>&1; \
	  echo "exit status: $$?" >> $(SWEEPS)/$@$(TAG).log
	@tail -n 3 $(SWEEPS)/$@$(TAG).log

results:
	python3 scripts/results.py $(SWEEPS) doc/results.rst
