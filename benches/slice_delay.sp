* slice delay: latch edge to the drawn slice's output, centre and outermost slices stepping to 2 mV past their thresholds
* The slice is the only cell of its configuration, so the ladder, bias, clock driver and spare
* latches come from their schematics; the bias replica needs the DDA unit cell.
.include ../spice/ladder.spice
.include ../spice/bias.spice
.include ../spice/dda_cell.spice
.include ../spice/clkdrv.spice
.include ../spice/latch.spice
.param top_case=0
.include delay.inc
.end
