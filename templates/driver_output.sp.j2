* driver_output: cascoded CML output stage of {{ design }}
* rendered by tupcml.netlist from the design record; do not edit

.subckt driver_output INP INN VCAS IREF OUTP OUTN VCC VSS

* back-termination loads, {{ load.units }} rppd units in parallel a side
{%- for unit in range(load.units) %}
XRP{{ unit }} VCC OUTP VSS rppd w={{ load.w_um }}u l={{ load.l_um }}u
XRN{{ unit }} VCC OUTN VSS rppd w={{ load.w_um }}u l={{ load.l_um }}u
{%- endfor %}

* cascodes
XQC1 OUTP VCAS CP VSS npn13G2 Nx={{ cascode.nx }}
XQC2 OUTN VCAS CN VSS npn13G2 Nx={{ cascode.nx }}

* switching pair; INP high steers the tail current into OUTN
{%- if switch.instances == 1 %}
XQS1 CP INN TAIL VSS npn13G2 Nx={{ switch.nx }}
XQS2 CN INP TAIL VSS npn13G2 Nx={{ switch.nx }}
{%- else %}
* {{ switch.instances }} parallel instances a side in two common-centroid rows, a dummy at each row end
{%- for index in range(switch.instances) %}
XQS1{{ "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[index] }} CP INN TAIL VSS npn13G2 Nx={{ switch.nx // switch.instances }}
{%- endfor %}
{%- for index in range(switch.instances) %}
XQS2{{ "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[index] }} CN INP TAIL VSS npn13G2 Nx={{ switch.nx // switch.instances }}
{%- endfor %}
{%- for index in range(1, 5) %}
XQSD{{ index }} VSS VSS VSS VSS npn13G2 Nx={{ switch.nx // switch.instances }}
{%- endfor %}
{%- endif %}

* bleed: holds the tail node down while no reference current flows
XRB TAIL VSS VSS rppd w={{ bleed.w_um }}u l={{ bleed.l_um }}u

* tail mirror, ratio {{ tail.ratio }}
* Each row has a dummy finger at both ends, with its gate and outer diffusion on VSS.
* The upper dummy of a row with an odd finger count shares that row's drain.
XMR IREF IREF VSS VSS sg13_lv_nmos w={{ tail.finger_w_um * tail.ref_fingers }}u l={{ tail.l_um }}u ng={{ tail.ref_fingers }}
XMDR1 VSS VSS VSS VSS sg13_lv_nmos w={{ tail.finger_w_um }}u l={{ tail.l_um }}u ng=1
XMDR2 {{ 'IREF' if tail.ref_fingers is odd else 'VSS' }} VSS VSS VSS sg13_lv_nmos w={{ tail.finger_w_um }}u l={{ tail.l_um }}u ng=1
{%- for fingers in tail.rows %}
XMT{{ loop.index }} TAIL IREF VSS VSS sg13_lv_nmos w={{ tail.finger_w_um * fingers }}u l={{ tail.l_um }}u ng={{ fingers }}
XMD{{ loop.index }}A VSS VSS VSS VSS sg13_lv_nmos w={{ tail.finger_w_um }}u l={{ tail.l_um }}u ng=1
XMD{{ loop.index }}B {{ 'TAIL' if fingers is odd else 'VSS' }} VSS VSS VSS sg13_lv_nmos w={{ tail.finger_w_um }}u l={{ tail.l_um }}u ng=1
{%- endfor %}

.ends driver_output
