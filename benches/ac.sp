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

* find the -3 dB point against the gain at 10 MHz
let gain_db = db(v(outp) - v(outn))
let target_db = gain_db[0] - 3
meas ac bw_hz when gain_db = $&target_db fall = 1
let dc_gain_db = gain_db[0]
let bw_ghz = bw_hz / 1e9
print dc_gain_db
print bw_ghz
.endc

.end
