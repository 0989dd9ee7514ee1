npn13G2 fT against collector current, {{ corner }} {{ temp }} degC Nx={{ nx }} VCE={{ vce }} V
* rendered by tupcml.characterise; do not edit

{{ corner_lines }}
* the emitter current source sets the bias and 1 F grounds the emitter for AC
XQ C B E S npn13G2 Nx={{ nx }}
LB B 0 1
IIN 0 B dc 0 ac 1
IE E 0 dc {{ "%.6e" % currents[0] }}
CE E 0 1

* self-heating made the first Newton steps diverge at 70 degC from a cold thermal node
.nodeset v(E)=-0.8 v(XQ.T)=1

* collector held at VCE above the emitter, substrate at the emitter
ECOL CC 0 E 0 1
VCOL C CC dc {{ vce }}
ESUB S 0 E 0 1

.control
set wr_singlescale
op
let cbeo = @xq:npn13g2_nx_vbic[cbeo]
let cbco = @xq:npn13g2_nx_vbic[cbco]
let rbx = @xq:npn13g2_nx_vbic[rbx]
let xrb = @xq:npn13g2_nx_vbic[xrb]
let tnom = @xq:npn13g2_nx_vbic[tnom]
echo "model $&cbeo $&cbco $&rbx $&xrb $&tnom"
destroy all
{% for current in currents %}
* point {{ loop.index0 }}
alter IE dc = {{ "%.6e" % current }}
op
let ic = -i(VCOL)
let vbe = -v(E)
let vce = v(C) - v(E)
let rise = v(XQ.T)
let gm = @q.xq.qnpn13g2[gm]
let gx = @q.xq.qnpn13g2[gx]
let cbe = @q.xq.qnpn13g2[cbe] + @q.xq.qnpn13g2[cbex]
let cbc = @q.xq.qnpn13g2[cbc] + @q.xq.qnpn13g2[cbcx] + @q.xq.qnpn13g2[cbep]
let ccs = @q.xq.qnpn13g2[cbcp]
let beta = @q.xq.qnpn13g2[beta]
echo "point {{ loop.index0 }} $&ic $&vbe $&vce $&rise $&gm $&gx $&cbe $&cbc $&ccs $&beta"
ac dec {{ points_per_decade }} {{ "%g" % f_start }} {{ "%g" % f_stop }}
wrdata ac_{{ "%02d" % loop.index0 }}.dat i(VCOL)
destroy all
{% endfor %}
.endc
.end
