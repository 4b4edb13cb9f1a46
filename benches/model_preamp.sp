* model preamp: stage gains, time constants, limits, equalised gains and noise of the centre slice, for the real-number model
* The model bench puts the corner, the mode and the cells before this deck, and the drawn slice's
* wiring on the slice's nets (model_wiring.spice).
.include model_cells.spice
.include model_wiring.spice
* small stage output differences are measured, so Newton converges to 1e-4
.option reltol=1e-4

* SUPPLY, REFERENCES THROUGH 10 OHM, LADDER AND BIAS
VVDDA VDDA 0 {vdd}
VVREFP REFP_SRC 0 0.90
VVREFN REFN_SRC 0 0.80
RREFP REFP_SRC VREFP 10
RREFN REFN_SRC VREFN 10
XLAD VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 0 ladder
XBIAS TAP6 TAP2 VBN VBT VDDA 0 bias
VMODE MODE 0 {mode*vddd}

* INPUT THROUGH 50 OHM
VCM CM 0 0.85
VID ID 0 0 AC 1
EIP INP_SRC CM ID 0 0.5
EIN INN_SRC CM ID 0 -0.5
RIP INP_SRC INP 50
RIN INN_SRC INN 50

* CLOCK
* Low in the small-signal, noise and DC analyses, so the latch holds its reset and the equalisers
* are off; one latch edge in the transient, after which the equalisers short every stage.
.param t_edge=1n
VCLK CLK_SRC 0 PWL(0 0 {t_edge - 15p} 0 {t_edge + 15p} {vdd})
RCLK CLK_SRC CLK 50
XCLK CLK CLKL VDDA 0 clkdrv
XW1 CLKL 0 cparasitic c=40f

XS INP INN TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT VDDA 0 slice
XW2 OUT 0 cparasitic c=15f

.control
set wr_singlescale
set wr_vecnames

* STAGE TRANSFERS
* Each stage's transfer is its output over the output of the stage before, both in place, so it
* carries the next stage's load. The input network (the source, the cal switches and the DDA's
* gates) is taken from the source to the DDA's gates.
ac dec 20 1meg 200g
let h0 = (v(xs.gp) - v(xs.gn))/v(id)
let h1 = (v(xs.o1p) - v(xs.o1n))/(v(xs.gp) - v(xs.gn))
let h2 = (v(xs.xp.o2p) - v(xs.xp.o2n))/(v(xs.o1p) - v(xs.o1n))
let h3 = (v(xs.xp.o3p) - v(xs.xp.o3n))/(v(xs.xp.o2p) - v(xs.xp.o2n))
let h4 = (v(xs.o4p) - v(xs.o4n))/(v(xs.xp.o3p) - v(xs.xp.o3n))
let gain0 = mag(h0)
let gain1 = mag(h1)
let gain2 = mag(h2)
let gain3 = mag(h3)
let gain4 = mag(h4)
wrdata preamp_ac.txt gain0 gain1 gain2 gain3 gain4
let total = mag(v(xs.o4p) - v(xs.o4n))
let total_dc = total[0]
set total_dc = "$&total_dc"

* NOISE
* ngspice has no periodic noise analysis, so the slice is held in track and the output noise of
* the last stage, integrated to 100 GHz, is referred to the input by the DC gain (an estimate)
noise v(xs.o4p, xs.o4n) vid dec 20 1meg 100g
setplot noise2
let noise_v = onoise_total/$total_dc
echo "noise_v = $&noise_v"

* LARGE-SIGNAL TRANSFERS
dc vid -0.2 0.2 0.001
let in0 = v(id)
let out1 = v(xs.o1p) - v(xs.o1n)
let out2 = v(xs.xp.o2p) - v(xs.xp.o2n)
let out3 = v(xs.xp.o3p) - v(xs.xp.o3n)
let out4 = v(xs.o4p) - v(xs.o4n)
wrdata preamp_dc.txt in0 out1 out2 out3 out4

* EQUALISED STAGES
* 20 mV decides the latch at its edge, and the stages then settle to their equalised gains
alter vid dc=0.02
tran 2p 4n 0 10p
let in0 = v(id)
let out1 = v(xs.o1p) - v(xs.o1n)
let out2 = v(xs.xp.o2p) - v(xs.xp.o2n)
let out3 = v(xs.xp.o3p) - v(xs.xp.o3n)
let out4 = v(xs.o4p) - v(xs.o4n)
let eqb = v(xs.eqb)
wrdata preamp_equalised.txt in0 out1 out2 out3 out4 eqb
* without quit a batch run simulates the deck a second time
quit
.endc
.end
