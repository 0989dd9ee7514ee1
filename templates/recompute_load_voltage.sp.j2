* recompute_load_voltage: differential DC-coupled load, R_L {{ r_l }} ohm, R_BT {{ r_bt }} ohm, I_BIAS {{ i_bias }} A
* rendered by tupcml.recompute; ideal elements, a recomputation deck only

VCC VCC 0 {{ vcc }}
RBTP VCC OUTP {{ r_bt }}
RBTN VCC OUTN {{ r_bt }}
RL OUTP OUTN {{ r_l }}

* bias sink, drawn out of OUTN
IBIAS OUTN 0 {{ i_bias }}

.control
set numdgt=12
op
let v_l = v(vcc) - v(outp)
let i_supply = -i(vcc)
print v_l
print i_supply
.endc
.end
