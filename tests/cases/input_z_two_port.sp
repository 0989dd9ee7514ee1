driver input two-port admittance
xdut inp inn outp outn ibias vcc 0 cml_driver

* supply and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* Both inputs held by ideal sources at the input_z bench's levels, AC on one side at a time, so that
* each run gives one column of the short-circuit admittance matrix.
vp inp 0 dc 2.3 ac 1
vn inn 0 dc 2.3 ac 0

* load and pads
rl outp outn 100
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1

* balanced
ac dec 100 100meg 200g
write y_balanced_p.raw i(vp) i(vn)
alter vp acmag = 0
alter vn acmag = 1
ac dec 100 100meg 200g
write y_balanced_n.raw i(vp) i(vn)

* INP high
alter vp dc = 2.4
alter vn dc = 2.2
alter vp acmag = 1
alter vn acmag = 0
ac dec 100 100meg 200g
write y_inp_high_p.raw i(vp) i(vn)
alter vp acmag = 0
alter vn acmag = 1
ac dec 100 100meg 200g
write y_inp_high_n.raw i(vp) i(vn)
.endc

.end
