driver small-signal bandwidth
xdut inp inn outp outn ibias vcc 0 cml_driver

* supply and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* balanced inputs with a differential test signal through 50 ohm
vdatap datap 0 dc 2.3 ac 0.5
vdatan datan 0 dc 2.3 ac -0.5
rsp datap inp 50
rsn datan inn 50

* load and pads
rl outp outn 100
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1
ac dec 50 10meg 200g

* Find the -3 dB point against the gain at 1 GHz. Below about 100 MHz the npn13G2's
* self-heating lowers the gain by 1 to 2 dB, so the 10 MHz gain is no mid-band reference.
let gain_db = db(v(outp) - v(outn))
meas ac reference_db find gain_db at = 1e9
let target_db = reference_db - 3
meas ac bw_hz when gain_db = $&target_db fall = 1 from = 1e9
let dc_gain_db = gain_db[0]
let bw_ghz = bw_hz / 1e9
print dc_gain_db
print bw_ghz
.endc

.end
