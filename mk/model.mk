# REAL-NUMBER MODEL RECORDS
# Outside CI for their length, on the committed parameters, which the model bench wrote at typ.
# Each record runs after a calibration by the offset search, with the offsets of a mismatch draw
# around the systematic ones; the figures go to the end of each record's log in build/model.

IVERILOG      ?= iverilog
VVP           ?= vvp
MODEL_PARAMS  ?= model/params/typ.txt
MODEL_OFFSETS ?= model/params/typ_offsets.txt
OFFSET_SIGMA  ?= 3.9e-3
SEED          ?= 1
SEEDS         ?= 50

MODEL_DIR     := build/model
MODEL_TB      := $(MODEL_DIR)/converter_tb.vvp
MODEL_SOURCES := model/converter_tb.sv model/sumflash.sv model/comparator.sv rtl/offset_search.sv
MODEL_RUN      = $(VVP) -n $(MODEL_TB) +model_params=$(MODEL_PARAMS) +offsets=$(MODEL_OFFSETS) \
                 +offset_sigma=$(OFFSET_SIGMA) +calibrate=1 +input_step=20e-12

FAST := +mode=1 +fclk=4e8
LP   := +mode=0 +fclk=1e8

.PHONY: model-tb model-linearity model-spectrum model-calibration

model-tb: $(MODEL_TB)

$(MODEL_TB): $(MODEL_SOURCES) model/offsets.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I model -s converter_tb -o $@ $(MODEL_SOURCES)

# Ramps across 110 mV on either side, 16384 samples in fast mode and 8192 in LP: code widths and
# transition levels by histogram.
model-linearity: $(MODEL_TB)
	$(MODEL_RUN) $(FAST) +seed=$(SEED) +record=ramp +samples=16384 +amplitude=0.11 \
	  +codes=$(MODEL_DIR)/ramp_fast.txt > $(MODEL_DIR)/linearity_fast.log
	python3 -m meas.records linearity $(MODEL_DIR)/ramp_fast.txt 16384 0.11 | tee -a $(MODEL_DIR)/linearity_fast.log
	$(MODEL_RUN) $(LP) +seed=$(SEED) +record=ramp +samples=8192 +amplitude=0.11 \
	  +codes=$(MODEL_DIR)/ramp_lp.txt > $(MODEL_DIR)/linearity_lp.log
	python3 -m meas.records linearity $(MODEL_DIR)/ramp_lp.txt 8192 0.11 | tee -a $(MODEL_DIR)/linearity_lp.log

# A full-scale sine of 8191 cycles in 16384 samples at 400 MS/s (199.99 MHz).
model-spectrum: $(MODEL_TB)
	$(MODEL_RUN) $(FAST) +seed=$(SEED) +record=sine +samples=16384 +cycles=8191 +amplitude=0.1 \
	  +codes=$(MODEL_DIR)/sine_fast.txt > $(MODEL_DIR)/spectrum_fast.log
	python3 -m meas.records spectrum $(MODEL_DIR)/sine_fast.txt 16384 8191 | tee -a $(MODEL_DIR)/spectrum_fast.log

# Seeds 1 to SEEDS, each calibrated from reset in fast mode and in LP, then its thresholds.
model-calibration: $(MODEL_TB)
	@mkdir -p $(MODEL_DIR)/calibration
	@for seed in $$(seq 1 $(SEEDS)); do \
	  $(MODEL_RUN) $(FAST) +seed=$$seed +record=thresholds > $(MODEL_DIR)/calibration/seed_$${seed}_fast.log || exit 1; \
	  $(MODEL_RUN) $(LP) +seed=$$seed +record=thresholds > $(MODEL_DIR)/calibration/seed_$${seed}_lp.log || exit 1; \
	done
	python3 -m meas.records calibration $(MODEL_DIR)/calibration | tee $(MODEL_DIR)/calibration.log
