* driver_predriver: emitter-follower predriver of {{ design }}
* rendered by tupcml.netlist from the design record; do not edit
{%- set letters = "ABCDEFGHIJKLMNOPQRSTUVWXYZ" %}

.subckt driver_predriver INP INN OUTP OUTN VCP VTI VTF IREF VCC VSS

* inputs held near the common mode when undriven, so the followers never float in avalanche
XRHP INP VCP VSS rppd w={{ hold.w_um }}u l={{ hold.l_um }}u
XRHN INN VCP VSS rppd w={{ hold.w_um }}u l={{ hold.l_um }}u

* base stoppers keep the input's real part positive against an inductive source
XRSIP INP BIP VSS rppd w={{ stopper.w_um }}u l={{ stopper.l_um }}u
XRSIN INN BIN VSS rppd w={{ stopper.w_um }}u l={{ stopper.l_um }}u

* input followers, one VBE below the 2.3 V input common mode, {{ input_follower.instances }} instances a side in common centroid
{%- for index in range(input_follower.instances) %}
XQIP{{ letters[index] }} VCC BIP EIP VSS npn13G2 Nx={{ input_follower.nx // input_follower.instances }}
{%- endfor %}
{%- for index in range(input_follower.instances) %}
XQIN{{ letters[index] }} VCC BIN EIN VSS npn13G2 Nx={{ input_follower.nx // input_follower.instances }}
{%- endfor %}
{%- for index in range(1, 5) %}
XQID{{ index }} VSS VSS VSS VSS npn13G2 Nx={{ input_follower.nx // input_follower.instances }}
{%- endfor %}
XQKIP EIP VTI SIP VSS npn13G2 Nx={{ sink_cascode.nx }}
XQKIN EIN VTI SIN VSS npn13G2 Nx={{ sink_cascode.nx }}

* cascoded pair, {{ pair.instances }} instances a side in common centroid; INP high pulls LN low
{%- for index in range(pair.instances) %}
XQ1{{ letters[index] }} CA1 EIP PTAIL VSS npn13G2 Nx={{ pair.nx // pair.instances }}
{%- endfor %}
{%- for index in range(pair.instances) %}
XQ2{{ letters[index] }} CA2 EIN PTAIL VSS npn13G2 Nx={{ pair.nx // pair.instances }}
{%- endfor %}
{%- for index in range(1, 5) %}
XQPD{{ index }} VSS VSS VSS VSS npn13G2 Nx={{ pair.nx // pair.instances }}
{%- endfor %}
XQC1 LN VCP CA1 VSS npn13G2 Nx={{ cascode.nx }}
XQC2 LP VCP CA2 VSS npn13G2 Nx={{ cascode.nx }}
XRB PTAIL VSS VSS rppd w={{ pair.bleed.w_um }}u l={{ pair.bleed.l_um }}u

* loads under the shared common-mode drop, {{ load.units }} units a side in parallel
XRC VCC CM VSS rppd w={{ common.w_um }}u l={{ common.l_um }}u
XCC VCC CM cap_cmim w={{ bypass.w_um }}u l={{ bypass.l_um }}u
{%- for unit in range(load.units) %}
XRLP{{ unit }} CM LP VSS rppd w={{ load.w_um }}u l={{ load.l_um }}u
XRLN{{ unit }} CM LN VSS rppd w={{ load.w_um }}u l={{ load.l_um }}u
{%- endfor %}

* output followers to the switch bases, collector resistors of {{ collector.units }} units a side in parallel
{%- for unit in range(collector.units) %}
XRFP{{ unit }} VCC FCP VSS rppd w={{ collector.w_um }}u l={{ collector.l_um }}u
XRFN{{ unit }} VCC FCN VSS rppd w={{ collector.w_um }}u l={{ collector.l_um }}u
{%- endfor %}
XCFP VCC FCP cap_cmim w={{ collector_bypass.w_um }}u l={{ collector_bypass.l_um }}u
XCFN VCC FCN cap_cmim w={{ collector_bypass.w_um }}u l={{ collector_bypass.l_um }}u
XQFP FCP LP EOP VSS npn13G2 Nx={{ output_follower.nx }}
XQFN FCN LN EON VSS npn13G2 Nx={{ output_follower.nx }}
XQKOP EOP VTF SOP VSS npn13G2 Nx={{ sink_cascode.nx }}
XQKON EON VTF SON VSS npn13G2 Nx={{ sink_cascode.nx }}

* series resistors damp the followers against the switch bases' capacitance
XRSP EOP OUTP VSS rppd w={{ series.w_um }}u l={{ series.l_um }}u
XRSN EON OUTN VSS rppd w={{ series.w_um }}u l={{ series.l_um }}u

* sinks: one array whose columns each end in a dummy finger at both ends, gate and outer diffusion on VSS.
* The upper dummy of a column with an odd finger count shares that column's drain.
{%- for name, drain, fingers in [("XMKIP", "SIP", input_follower.sink_fingers), ("XMKIN", "SIN", input_follower.sink_fingers),
                                  ("XMT", "PTAIL", pair.sink_fingers), ("XMKOP", "SOP", output_follower.sink_fingers),
                                  ("XMKON", "SON", output_follower.sink_fingers)] %}
{{ name }} {{ drain }} IREF VSS VSS sg13_lv_nmos w={{ mirror.finger_w_um * fingers }}u l={{ mirror.l_um }}u ng={{ fingers }}
{{ name }}DA VSS VSS VSS VSS sg13_lv_nmos w={{ mirror.finger_w_um }}u l={{ mirror.l_um }}u ng=1
{{ name }}DB {{ drain if fingers is odd else "VSS" }} VSS VSS VSS sg13_lv_nmos w={{ mirror.finger_w_um }}u l={{ mirror.l_um }}u ng=1
{%- endfor %}

.ends driver_predriver
