driver output stage without its reference current
xdut inp inn vcas iref outp outn vcc 0 driver_output

vcc vcc 0 {vdd}

* IREF is left open, as when the supply rises before the external reference.

* output followers with their sinks off
* With no tail current the predriver's loads hold the follower bases at VCC, and
* no sink is drawn under the emitters, which puts the switch bases at their highest.
xqfp vcc vcc inp 0 npn13G2 Nx=2
xqfn vcc vcc inn 0 npn13G2 Nx=2

* cascode bias, replica sink off
xrcas vcc vcas 0 rppd w=1.0u l=20.0u

* load and pads
rl outp outn 100
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1
op

* The post takes every device voltage of the stage from the raw file, and fails on a missing node.
let tail_v = v(xdut.tail)
let iref_v = v(iref)
let switch_base_v = (v(inp) + v(inn)) / 2
let vcas_v = v(vcas)
print switch_base_v
print vcas_v
print tail_v
print iref_v
write unbiased.raw
.endc

.end
