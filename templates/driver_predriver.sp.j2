* driver_predriver: emitter-follower predriver of {{ design }}
* rendered by tupcml.netlist from the design record; do not edit

.subckt driver_predriver INP INN OUTP OUTN VCP VTI VTF IREF VCC VSS

* inputs held near the common mode when undriven, so the followers never float in avalanche
XRHP INP VCP VSS rppd w={{ hold.w_um }}u l={{ hold.l_um }}u
XRHN INN VCP VSS rppd w={{ hold.w_um }}u l={{ hold.l_um }}u

* input followers, one VBE below the 2.3 V input common mode
XQIP VCC INP EIP VSS npn13G2 Nx={{ input_follower.nx }}
XQIN VCC INN EIN VSS npn13G2 Nx={{ input_follower.nx }}
XQKIP EIP VTI SIP VSS npn13G2 Nx={{ sink_cascode.nx }}
XQKIN EIN VTI SIN VSS npn13G2 Nx={{ sink_cascode.nx }}
XMKIP SIP IREF VSS VSS sg13_lv_nmos w={{ mirror.finger_w_um * input_follower.sink_fingers }}u l={{ mirror.l_um }}u ng={{ input_follower.sink_fingers }}
XMKIN SIN IREF VSS VSS sg13_lv_nmos w={{ mirror.finger_w_um * input_follower.sink_fingers }}u l={{ mirror.l_um }}u ng={{ input_follower.sink_fingers }}

* cascoded pair; INP high pulls LN low
XQ1 CA1 EIP PTAIL VSS npn13G2 Nx={{ pair.nx }}
XQ2 CA2 EIN PTAIL VSS npn13G2 Nx={{ pair.nx }}
XQC1 LN VCP CA1 VSS npn13G2 Nx={{ cascode.nx }}
XQC2 LP VCP CA2 VSS npn13G2 Nx={{ cascode.nx }}
XMT PTAIL IREF VSS VSS sg13_lv_nmos w={{ mirror.finger_w_um * pair.sink_fingers }}u l={{ mirror.l_um }}u ng={{ pair.sink_fingers }}
XRB PTAIL VSS VSS rppd w={{ pair.bleed.w_um }}u l={{ pair.bleed.l_um }}u

* loads under the shared common-mode drop
XRC VCC CM VSS rppd w={{ common.w_um }}u l={{ common.l_um }}u
XCC VCC CM cap_cmim w={{ bypass.w_um }}u l={{ bypass.l_um }}u
XRLP CM LP VSS rppd w={{ load.w_um }}u l={{ load.l_um }}u
XRLN CM LN VSS rppd w={{ load.w_um }}u l={{ load.l_um }}u

* output followers to the switch bases
XRFP VCC FCP VSS rppd w={{ collector.w_um }}u l={{ collector.l_um }}u
XRFN VCC FCN VSS rppd w={{ collector.w_um }}u l={{ collector.l_um }}u
XCFP VCC FCP cap_cmim w={{ collector_bypass.w_um }}u l={{ collector_bypass.l_um }}u
XCFN VCC FCN cap_cmim w={{ collector_bypass.w_um }}u l={{ collector_bypass.l_um }}u
XQFP FCP LP EOP VSS npn13G2 Nx={{ output_follower.nx }}
XQFN FCN LN EON VSS npn13G2 Nx={{ output_follower.nx }}
XQKOP EOP VTF SOP VSS npn13G2 Nx={{ sink_cascode.nx }}
XQKON EON VTF SON VSS npn13G2 Nx={{ sink_cascode.nx }}
XMKOP SOP IREF VSS VSS sg13_lv_nmos w={{ mirror.finger_w_um * output_follower.sink_fingers }}u l={{ mirror.l_um }}u ng={{ output_follower.sink_fingers }}
XMKON SON IREF VSS VSS sg13_lv_nmos w={{ mirror.finger_w_um * output_follower.sink_fingers }}u l={{ mirror.l_um }}u ng={{ output_follower.sink_fingers }}

* series resistors damp the followers against the switch bases' capacitance
XRSP EOP OUTP VSS rppd w={{ series.w_um }}u l={{ series.l_um }}u
XRSN EON OUTN VSS rppd w={{ series.w_um }}u l={{ series.l_um }}u

.ends driver_predriver
