sumflash bias start-up from the zero-current state at a steady supply
.include ../spice/bias.spice
.include ../spice/dda_cell.spice

* SUPPLY
VSUPPLY SUPPLY 0 {vdd}

* DEAD STATE
* The operating point holds the loop where a zero-current core would rest, with the start-up
* device off too, and the transient releases it at t = 0. Do not add uic: the PSP devices
* would then start with no charge and kick the loop on without the start-up circuit.
.ic v(xbias.nref)=0 v(xbias.degen)=0 v(xbias.pref)={vdd} v(xbias.sense)=0 v(VBN)=0 v(VBT)=0
.include startup.inc
.end
