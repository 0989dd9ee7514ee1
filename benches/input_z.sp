driver input impedance
xdut inp inn outp outn ibias vcc 0 cml_driver

* supply and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* Drive each input through 50 ohm as every bench does, with the AC source on one side at a time.
* The pin's impedance is v(pin) over the current through its 50 ohm, so the source's own impedance
* does not enter it, and the other input keeps the termination that it sees in use.
vdatap datap 0 dc 2.3 ac 1
vdatan datan 0 dc 2.3 ac 0
rsp datap inp 50
rsn datan inn 50

* load and pads
rl outp outn 100
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1

* balanced, both inputs at the 2.3 V common mode
ac dec 100 100meg 200g
write input_z_balanced_inp.raw v(inp) i(vdatap)
alter vdatap acmag = 0
alter vdatan acmag = 1
ac dec 100 100meg 200g
write input_z_balanced_inn.raw v(inn) i(vdatan)

* INP high, at the levels of the PRBS7 sources
alter vdatap dc = 2.4
alter vdatan dc = 2.2
alter vdatap acmag = 1
alter vdatan acmag = 0
ac dec 100 100meg 200g
write input_z_inp_high_inp.raw v(inp) i(vdatap)
alter vdatap acmag = 0
alter vdatan acmag = 1
ac dec 100 100meg 200g
write input_z_inp_high_inn.raw v(inn) i(vdatan)

* INN high
alter vdatap dc = 2.2
alter vdatan dc = 2.4
alter vdatap acmag = 1
alter vdatan acmag = 0
ac dec 100 100meg 200g
write input_z_inn_high_inp.raw v(inp) i(vdatap)
alter vdatap acmag = 0
alter vdatan acmag = 1
ac dec 100 100meg 200g
write input_z_inn_high_inn.raw v(inn) i(vdatan)
.endc

.end
