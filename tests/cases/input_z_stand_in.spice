* input_z stand-in: a known network on each input of a cml_driver
* Each input sees R||L, then a series resistor, then a capacitor beside a square-law current to VSS,
* so that the small-signal conductance follows the input's DC level. The values are .param lines
* that the test puts ahead of this file.

.subckt cml_driver INP INN OUTP OUTN IBIAS VCC VSS
rlp INP mp {shunt_p}
llp INP mp {inductance_p}
rsp mp ap {series_p}
cp ap VSS {capacitance_p}
bp ap VSS i = {square_p} * v(ap) * v(ap)

rln INN mn {shunt_n}
lln INN mn {inductance_n}
rsn mn an {series_n}
cn an VSS {capacitance_n}
bn an VSS i = {square_n} * v(an) * v(an)

* DC paths for the other pins
rop OUTP VSS 1k
ron OUTN VSS 1k
rcc VCC VSS 1k
rref IBIAS VSS 10k
.ends cml_driver
