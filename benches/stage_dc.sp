driver output stage, settled output levels
xdut inp inn vcas iref outp outn vcc 0 driver_output

vcc vcc 0 {vdd}
vcas vcas 0 1.95
iref vcc iref 100u

* switch bases at the predriver's output levels
vinp inp 0 1.3
vinn inn 0 1.0

* Start the operating point near the bias: one mismatch sample at typical did not converge
* from zero, after the npn13G2 self-heating limiter received NaN during gmin stepping.
.nodeset v(xdut.tail)=0.38 v(iref)=0.55

* load and pads
rl outp outn 100
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1

* INP high
op
let high = v(outp) - v(outn)
let supply = -i(vcc)
set high_v = "$&high"
set supply_high = "$&supply"
* INN high
* Swap the bases with alter rather than reset, so that a sample keeps its mismatch.
alter vinp dc = 1.0
alter vinn dc = 1.3
op
let low = v(outp) - v(outn)
let supply = -i(vcc)

let swing_vppd = $high_v - low
let offset_mv = 1000 * ($high_v + low) / 2
let icc_ma = 1000 * ($supply_high + supply) / 2
print swing_vppd
print offset_mv
print icc_ma
.endc

.end
