driver under a 1 ns supply ramp
xdut inp inn outp outn ibias vcc 0 cml_driver

* supply, reference and input common mode, raised together from zero in 1 ns
* The testbench sets iref to 100u, or to 0 for the reference still open while the supply rises.
* The ramp is written as 20 segments, so that each corner is a breakpoint that holds the step near 50 ps.
* As one segment, ngspice crossed it in a few steps and read the peak VCE about 7 mV high at slow_hot.
vramp ramp 0 pwl(0 0
+ 50p 0.05 100p 0.1 150p 0.15 200p 0.2 250p 0.25 300p 0.3 350p 0.35 400p 0.4 450p 0.45 500p 0.5
+ 550p 0.55 600p 0.6 650p 0.65 700p 0.7 750p 0.75 800p 0.8 850p 0.85 900p 0.9 950p 0.95 1000p 1)
ecc vcc 0 ramp 0 {vdd}
gbias vcc ibias ramp 0 {iref}
ecm cm 0 ramp 0 2.3

* inputs at their common mode through 50 ohm
rsp cm inp 50
rsn cm inn 50

* load and pads
rl outp outn 100
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1

* the ramp and the 400 ns after it
tran 1n 401n
write supply_ramp.raw
.endc

.end
