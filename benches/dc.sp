driver settled output levels
xdut inp inn outp outn ibias vcc 0 cml_driver

* supply, reference and input common mode, raised together from zero
vramp ramp 0 1
ecc vcc 0 ramp 0 {vdd}
gbias vcc ibias ramp 0 100u
ecm cm 0 ramp 0 2.3

* data held at either state through 50 ohm
edatap datap cm ramp 0 0.1
edatan datan cm ramp 0 -0.1
rsp datap inp 50
rsn datan inn 50

* load and pads
rl outp outn 100
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1

* Each state is reached by sweeping everything up from four tenths of its value in steps of a twentieth,
* each point starting from the last, because a plain op can fail on a mismatch sample once the npn13G2
* self-heating limiter sees NaN. Lower starts left no operating point at slow_hot with the output tail ratio
* halved (a tenth), for the extracted driver at typical (a fifth) and on one extracted mismatch sample at
* slow_hot (three tenths, with KLU). Steps of a tenth lost the extracted driver with the tail ratio halved at
* slow_cold, and steps of two tenths nine of the 205 extracted runs of the spec check.

* INP high
dc vramp 0.4 1 0.05
let last = length(v(outp)) - 1
let high = v(outp)[last] - v(outn)[last]
let supply = -i(ecc)[last]
let base_high = v(xdut.swp)[last]
let base_low = v(xdut.swn)[last]
let cascode_vbc = v(xdut.vcas)[last] - v(outn)[last]
set cascode_vbc_v = "$&cascode_vbc"
set high_v = "$&high"
set supply_high = "$&supply"
set base_high_v = "$&base_high"
set base_low_v = "$&base_low"

* INN high, by alter so that a sample keeps its mismatch
alter edatap gain = -0.1
alter edatan gain = 0.1
dc vramp 0.4 1 0.05
let last = length(v(outp)) - 1
let low = v(outp)[last] - v(outn)[last]
let supply = -i(ecc)[last]

let swing_vppd = $high_v - low
let offset_mv = 1000 * ($high_v + low) / 2
let icc_ma = 1000 * ($supply_high + supply) / 2

* switch base levels and the conducting output cascode's VBC with INP high, for the headroom
let switch_high_v = $base_high_v
let switch_low_v = $base_low_v
let output_cascode_vbc_v = $cascode_vbc_v
print swing_vppd
print offset_mv
print icc_ma
print switch_high_v
print switch_low_v
print output_cascode_vbc_v
.endc

.end
