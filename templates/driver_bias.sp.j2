* driver_bias: cascode bases and taps of {{ design }}
* rendered by tupcml.netlist from the design record; do not edit

.subckt driver_bias IREF VCAS VCP VTI VTF VCC VSS

* divider from VCC: predriver cascode base, replica tap, input and output follower sink taps
XRD1 VCC VCP VSS rppd w={{ divider.w_um }}u l={{ divider.l_um[0] }}u
XRD2 VCP VTR VSS rppd w={{ divider.w_um }}u l={{ divider.l_um[1] }}u
XRD3 VTR VTI VSS rppd w={{ divider.w_um }}u l={{ divider.l_um[2] }}u
XRD4 VTI VTF VSS rppd w={{ divider.w_um }}u l={{ divider.l_um[3] }}u
XRD5 VTF VSS VSS rppd w={{ divider.w_um }}u l={{ divider.l_um[4] }}u

* compensation: a MIM across each segment, inversely proportional to its resistance, so that every tap
* keeps its share of VCC at any supply ramp rate
{%- for upper, lower in [("VCC", "VCP"), ("VCP", "VTR"), ("VTR", "VTI"), ("VTI", "VTF"), ("VTF", "VSS")] %}
XCD{{ loop.index }} {{ upper }} {{ lower }} cap_cmim w={{ compensation[loop.index0].w_um }}u l={{ compensation[loop.index0].l_um }}u
{%- endfor %}

* output cascode base: {{ replica.units }} rppd units in series, the R_BT unit's width, carry the mirrored replica current
{%- for unit in range(replica.units) %}
XRR{{ unit }} {{ "VCC" if loop.first else "RR%d" % unit }} {{ "VCAS" if loop.last else "RR%d" % (unit + 1) }} VSS rppd w={{ replica.unit.w_um }}u l={{ replica.unit.l_um }}u
{%- endfor %}
XCV VCC VCAS cap_cmim w={{ vcas_bypass.w_um }}u l={{ vcas_bypass.l_um }}u
XQKR VCAS VTR SR VSS npn13G2 Nx={{ replica.cascode_nx }}
XMKR SR IREF VSS VSS sg13_lv_nmos w={{ mirror.finger_w_um * replica.sink_fingers }}u l={{ mirror.l_um }}u ng={{ replica.sink_fingers }}
XMKRDA VSS VSS VSS VSS sg13_lv_nmos w={{ mirror.finger_w_um }}u l={{ mirror.l_um }}u ng=1
XMKRDB {{ "SR" if replica.sink_fingers is odd else "VSS" }} VSS VSS VSS sg13_lv_nmos w={{ mirror.finger_w_um }}u l={{ mirror.l_um }}u ng=1

* bleed: a known current sets the cascode's emitter while no reference flows
XRBR SR VSS VSS rppd w={{ replica.bleed.w_um }}u l={{ replica.bleed.l_um }}u

.ends driver_bias
