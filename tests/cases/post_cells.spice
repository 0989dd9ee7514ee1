* Stand-in driver for the post tests: each output follows its input through a 10 ps pole,
* the supply carries 10 mA, and one npn13G2 and one sg13_lv_nmos sit on fixed sources.
* vcas steps 12 mV against the 400 mV input steps, and vcp follows the output.

.subckt stand_in inp inn outp outn vcc vss
rp inp outp 100
cp outp vss 100f
rn inn outn 100
cn outn vss 100f
rload vcc vss 250

* bias lines, unloaded so that the supply current stays 10 mA
evcas vcas vcc inp inn -0.03
vlevel level vss 1.6
evcp vcp level outp outn 0.025

* VCE 1.8 V with no base-emitter voltage
vbase base vss 0.7
vemit emit vss 0.7
xq1 vcc base emit vss npn13G2 Nx=1

* |VDS| 1.0 V leads |VGS| and |VGD| of 0.5 V
vgate gate vss 0.5
vdrain drain vss 1.0
xm1 drain gate vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
.ends stand_in
