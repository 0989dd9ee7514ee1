driver PRBS7 at 11.3 Gb/s
xdut inp inn outp outn ibias vcc 0 cml_driver

* supply and reference
vcc vcc 0 {vdd}
ibias vcc ibias 100u

* PRBS7 data, 400 mVppd around 2.3 V with 15 ps edges, through 50 ohm
.include prbs7_sources.inc
rsp datap inp 50
rsn datan inn 50

* load and pads
rl outp outn 100
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1

* Keep the second pattern period and a little after, for the output's latency. A 2 ps step gave the
* extracted driver's figures at typical within 0.03 ps of edge and 1 % of ripple of a 1 ps step, in half the time.
tran 2p 23n 11.1n 2p

* Write every node, because the post reads the bias lines VCAS and VCP and every device's pins besides the outputs.
write prbs.raw

* least VDS of the output tail mirror over the measured period, for the headroom at the data crossings
meas tran tail_vds_min_v min v(xdut.xout.tail) from=11.2389n to=22.4779n
.endc

.end
