driver input-referred offset
xdut inp inn outp outn ibias vcc 0 cml_driver

* supply, reference and input common mode, raised together from zero
vramp ramp 0 1
ecc vcc 0 ramp 0 {vdd}
gbias vcc ibias ramp 0 100u
ecm cm 0 ramp 0 2.3

* differential input set by the search, through 50 ohm
edatap datap cm ramp 0 0
edatan datan cm ramp 0 0
rsp datap inp 50
rsn datan inn 50

* load and pads
rl outp outn 100
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1

* Bisect the differential input that zeroes the differential output. The chain's DC gain
* clips the output at zero input, so that output is no offset. Each step sweeps
* everything up from zero, as the dc bench does.
* Keep scalars in variables, because each analysis starts a plot of its own.
set low = -0.05
set high = 0.05

* check that the bracket holds a sign change
alter edatap gain = -0.025
alter edatan gain = 0.025
dc vramp 0 1 0.1
let last = length(v(outp)) - 1
let output = v(outp)[last] - v(outn)[last]
set below = "$&output"
alter edatap gain = 0.025
alter edatan gain = -0.025
dc vramp 0 1 0.1
let last = length(v(outp)) - 1
let output = v(outp)[last] - v(outn)[last]
set above = "$&output"
let product = $below * $above
if product > 0
  echo "error: the output does not change sign between -50 mV and +50 mV of input"
  quit 1
end

repeat 14
  let middle_v = ($low + $high) / 2
  let half_v = middle_v / 2
  let minus_half_v = -half_v
  set middle = "$&middle_v"
  alter edatap gain = $&half_v
  alter edatan gain = $&minus_half_v
  dc vramp 0 1 0.1
  let last = length(v(outp)) - 1
  let product = (v(outp)[last] - v(outn)[last]) * $above
  if product > 0
    set high = "$middle"
  else
    set low = "$middle"
  end
end

let input_offset_mv = 1000 * ($low + $high) / 2
print input_offset_mv
.endc

.end
