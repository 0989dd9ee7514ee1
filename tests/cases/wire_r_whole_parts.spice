* parts, extracted by Magic
.subckt parts G VCC VSS
XM1 VSS__label5xt0 G__label4xt0 n VSS sg13_lv_nmos w=12u l=2u
XM2 n G__label4xt1 VSS__label5xt1 VSS sg13_lv_nmos w=12u l=2u
XM3 n n n VSS sg13_lv_nmos w=12u l=2u
XC1 VCC__label6xt0 n cap_cmim l=20u w=20u
R0 VSS VSS__label5xt0 0.1
R1 VSS VSS__label5xt1 0.1
R2 G G__label4xt0 0.2
R3 G G__label4xt1 0.2
R4 VCC VCC__label6xt0 0.1
C0 n VSS 1e-15
.ends parts
