* delay: latch edge to slice output, centre and outermost slices stepping to 2 mV past their thresholds
.include ../spice/bias.spice
.include ../spice/dda_cell.spice
.include ../spice/latch.spice
.include delay.inc
.end
