driver without its reference current
xdut inp inn outp outn ibias vcc 0 cml_driver

* IBIAS is left open, as while the supply rises before the external reference.
vcc vcc 0 {vdd}

* inputs at their common mode through 50 ohm
vdatap datap 0 2.3
vdatan datan 0 2.3
rsp datap inp 50
rsn datan inn 50

* load and pads
rl outp outn 100
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1
op
print v(ibias)
write unbiased.raw
.endc

.end
