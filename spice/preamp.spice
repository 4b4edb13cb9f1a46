.subckt preamp INP INN REFP REFN OUTP OUTN T1P T1N EQB VBN MODE VDDA VSS
* T1P and T1N are the first stage's load nodes, where the slice's trim DAC sinks its current
XS1 INP INN REFP REFN T1P T1N VBN MODE VDDA VSS dda
* stage 2 at 2.5u/0.16u: 1.5 times the gate area of 2u/0.13u, which took 4.1 of the 4.6 mV offset
* sigma at slow_cold, and a channel off the minimum length, where the kit's 2 nm length mismatch
* moves the threshold most; a larger gate on the DDA loads lengthens the first time constant, which
* sets the recovery from a 1 LSB overdrive (3u/0.2u and 4u/0.26u missed the 2 mV step at 500 MS/s)
XS2 T1P T1N O2P O2N VBN MODE VDDA VSS gain w=2.5u l=0.16u rl=18.7u
XS3 O2P O2N O3P O3N VBN MODE VDDA VSS gain w=1u rl=23u
XS4 O3P O3N OUTP OUTN VBN MODE VDDA VSS gain w=1u rl=23u

* EQUALISERS
* EQB falls once the latch has decided and rises as the track half starts, so every stage
* starts its track half from zero instead of from the saturated state of the last decision.
* 1u/0.13u a stage takes a 4 to 5 kohm load pair near balance within the latch half at
* slow_cold and adds under 2 fF to each output. Each is drawn as two halves, with their gate
* pins beside opposite outputs.
XME1A T1P EQB T1N VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XME1B T1P EQB T1N VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XME2A O2P EQB O2N VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XME2B O2P EQB O2N VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XME3A O3P EQB O3N VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XME3B O3P EQB O3N VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XME4A OUTP EQB OUTN VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XME4B OUTP EQB OUTN VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends preamp
