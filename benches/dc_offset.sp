* dc_offset: DC input-referred offset of the preamplifier of the centre and outermost slices, and its share by stage
.include ../spice/bias.spice
.include ../spice/dda_cell.spice

.param mode=1 sign=0
.include two_slices.inc

* Each slice's input is swept across its threshold with the trim at zero. The offset up to a stage
* is the input at which that stage's output difference crosses zero, so the share of a stage is
* what it adds to the offset of the stages before it. The latch is not included. The extracted
* slice keeps the schematic's net names with the hierarchy joined by underscores (xp_o2p).
.control
dc vdc -0.03 0.03 0.0002
let centre_1 = v(xc3.o1p) - v(xc3.o1n)
let centre_2 = v(xc3.xp_o2p) - v(xc3.xp_o2n)
let centre_4 = v(xc3.o4p) - v(xc3.o4n)
meas dc cross_c1 when centre_1=0
meas dc cross_c2 when centre_2=0
meas dc cross_c4 when centre_4=0
let offset_centre_dda_mv = cross_c1*1000
let offset_centre_stage2_mv = cross_c2*1000
let offset_centre_mv = cross_c4*1000
print offset_centre_dda_mv offset_centre_stage2_mv offset_centre_mv
dc vdo 0.045 0.105 0.0002
let outer_1 = v(xc6.o1p) - v(xc6.o1n)
let outer_2 = v(xc6.xp_o2p) - v(xc6.xp_o2n)
let outer_4 = v(xc6.o4p) - v(xc6.o4n)
meas dc cross_o1 when outer_1=0
meas dc cross_o2 when outer_2=0
meas dc cross_o4 when outer_4=0
let offset_outer_dda_mv = (cross_o1 - 0.075)*1000
let offset_outer_stage2_mv = (cross_o2 - 0.075)*1000
let offset_outer_mv = (cross_o4 - 0.075)*1000
print offset_outer_dda_mv offset_outer_stage2_mv offset_outer_mv
quit
.endc
.end
