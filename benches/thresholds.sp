* thresholds: whole converter with mismatch, calibrated by a search on its own decisions, and a ramp of 1/8 LSB a sample
.include ../spice/sumflash.spice
.include ../spice/bias.spice
.include ../spice/dda_cell.spice
.param mode=1 fclk=4e8
.param vdda_rise=0 clk_start=0
.param ramp_samples=71 ramp_span=0.109375
.param ramp_t0={(mode > 0.5 ? 22 : 12)/fclk}
.include converter.inc
.include converter_search.inc
.end
