driver output stage, settled output levels
xdut inp inn vcas iref outp outn vcc 0 driver_output

* supply and bias, raised together from zero by the sweeps below
vramp ramp 0 1
ecc vcc 0 ramp 0 {vdd}
ecas vcas 0 ramp 0 1.95
giref vcc iref ramp 0 100u

* switch bases at the predriver's output levels
einp inp 0 ramp 0 1.3
einn inn 0 ramp 0 1.0

* load and pads
rl outp outn 100
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1

* Each state is reached by sweeping the supply and bias up from zero, every point starting
* from the last. A plain op failed to converge on a few mismatch samples, which moved from
* run to run, after the npn13G2 self-heating limiter received NaN during gmin stepping.

* INP high
dc vramp 0 1 0.1
let last = length(v(outp)) - 1
let high = v(outp)[last] - v(outn)[last]
let supply = -i(ecc)[last]
set high_v = "$&high"
set supply_high = "$&supply"

* INN high
* Swap the bases with alter rather than reset, so that a sample keeps its mismatch.
alter einp gain = 1.0
alter einn gain = 1.3
dc vramp 0 1 0.1
let last = length(v(outp)) - 1
let low = v(outp)[last] - v(outn)[last]
let supply = -i(ecc)[last]

let swing_vppd = $high_v - low
let offset_mv = 1000 * ($high_v + low) / 2
let icc_ma = 1000 * ($supply_high + supply) / 2
print swing_vppd
print offset_mv
print icc_ma
.endc

.end
