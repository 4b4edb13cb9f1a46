* delay: latch edge to slice output, centre and outermost slices and the whole macro's T6 stepping to 2 mV past their thresholds
.include ../spice/sumflash.spice
.include ../spice/bias.spice
.include ../spice/dda_cell.spice
.include ../spice/latch.spice
.param top_case=1
.include delay.inc
.include delay_top.inc
.end
