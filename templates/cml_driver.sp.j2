* cml_driver: DC-coupled differential modulator driver {{ design }}
* rendered by tupcml.netlist from the design record; do not edit

.subckt cml_driver INP INN OUTP OUTN IBIAS VCC VSS

* IBIAS feeds the output stage's reference device, whose gate biases every sink
XPRE INP INN SWP SWN VCP VTI VTF IBIAS VCC VSS driver_predriver
XBIAS IBIAS VCAS VCP VTI VTF VCC VSS driver_bias
XOUT SWP SWN VCAS IBIAS OUTP OUTN VCC VSS driver_output

.ends cml_driver
