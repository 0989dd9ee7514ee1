* pair, extracted by Magic
.subckt pair DP DN VB OUTP OUTN IREF VSS
X0 tail__emitter2xt0 IREF__label5xt0 VSS__label6xt0 VSS__label6xt0 sg13_lv_nmos w=12u l=2u
XR1 DP__label7xt0 INP VSS rppd l=1u w=2u b=0
XR2 INN DN__label8xt0 VSS rppd l=1u w=2u b=0
XQ1 cp INP tail VSS npn13g2 nx=2
XQ2 cn INN tail VSS npn13g2 nx=2
XQC1 OUTP VB cp VSS npn13g2 nx=4
XQC2 OUTN VB cn VSS npn13g2 nx=4
XQD1 VSS VSS VSS VSS npn13g2 nx=2
Rw0 tail tail__emitter2xt0 0.5
Rw1 IREF IREF__label5xt0 2.5
Rw2 VSS VSS__label6xt0 0.1
Rw3 DP DP__label7xt0 0.2
Rw4 DN DN__label8xt0 0.2
Cw0 cp cn 1.5e-15
.ends pair
