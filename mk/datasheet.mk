# DATASHEET

PYTHON ?= python3
OVERDRIVES := 0.0005,0.001,0.002,0.005,0.01,0.02,0.05

.PHONY: datasheet datasheet-runs

# Delay against overdrive at typ in both modes. signoff sim judges the delay rows
# on every point and exits 1 where a small overdrive leaves a step undecided, which is a result
# here, so the recipe goes on and the datasheet reads each run's log. The delay rows at 105 C
# would add a run at that temperature to every point, so the typical corner's 27 C is named.
# The converter configuration simulates the extracted slice, which slice-netlist draws and extracts.
datasheet-runs: rtl slice-netlist
	rm -rf build/datasheet
	mkdir -p build/datasheet
	{ printf 'commit %s' "$$(git rev-parse --short=7 HEAD)"; \
	  git diff --quiet HEAD -- . || printf ' with uncommitted changes'; echo; } > build/datasheet/runs.txt
	for mode in fast lp; do \
	  if [ $$mode = fast ]; then at="--at mode=1 --at fclk=4e8"; else at="--at mode=0 --at fclk=1e8"; fi; \
	  command="$(SIGNOFF) sim $(CONFIG) delay --corner typ $$at --at temp=27 --at over=$(OVERDRIVES)"; \
	  echo "$$command" >> build/datasheet/runs.txt; \
	  $$command > build/datasheet/delay_$$mode.log 2>&1; \
	  cp -r build/signoff/sumflash.sim.delay/spec/delay build/datasheet/delay_$$mode; \
	done

# reads the signoff runs of both configurations and the runs above
datasheet:
	$(PYTHON) scripts/datasheet.py
