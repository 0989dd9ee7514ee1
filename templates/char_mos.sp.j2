{{ device }} drain current against VGS and VDS, {{ corner }} {{ temp }} degC L={{ l_um }} um, {{ finger_w_um }} um fingers
* rendered by tupcml.characterise; do not edit

{{ corner_lines }}
{%- set sign = "-" if device == "sg13_lv_pmos" else "" %}
XM D G 0 0 {{ device }} w={{ "%g" % (finger_w_um * fingers) }}u l={{ l_um }}u ng={{ fingers }}
VG G 0 dc 0
VD D 0 dc 0

.control
set wr_singlescale
set wr_vecnames
dc VG 0 {{ sign }}{{ vgs_max }} {{ sign }}{{ vgs_step }} VD 0 {{ sign }}{{ vds_max }} {{ sign }}{{ vds_step }}
wrdata sweep.dat i(VD) v(D)
.endc
.end
