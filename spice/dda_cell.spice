.subckt dda_cell INP INN OUTP OUTN TG VSS
* 4.2u/0.53u has the gate area of 3u/0.75u (2 mV offset sigma over the two pairs of four cells) at
* twice the W/L, which raises the DDA gain from 1.64 to 1.92 (ss, -40 C) and so divides the second
* stage's offset further; two fingers share the drain, whose smaller junction keeps the first time
* constant (with one finger the 2 mV step missed at 500 MS/s, slow_cold)
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=4.2u l=0.53u ng=2
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=4.2u l=0.53u ng=2
* 20 uA tail, 4u/1u saturates at 0.15 V and leaves 0.2 V at a 0.80 V input common mode
XM3 TAIL TG VSS VSS sg13_lv_nmos w=4u l=1u ng=1
.ends dda_cell
