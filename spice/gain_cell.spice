.subckt gain_cell INP INN OUTP OUTN TG VSS w=2u l=0.13u
* short channel for speed, gate area set by the stage's offset share
XM1 OUTN INP TAIL VSS sg13_lv_nmos w={w} l={l} ng=1
XM2 OUTP INN TAIL VSS sg13_lv_nmos w={w} l={l} ng=1
* 20 uA tail, the DDA's tail device
XM3 TAIL TG VSS VSS sg13_lv_nmos w=4u l=1u ng=1
.ends gain_cell
