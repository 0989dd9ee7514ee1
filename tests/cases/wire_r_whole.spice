* whole, extracted by Magic
.subckt whole B E VCC VSS
XQ1 n B E VSS npn13g2 nx=1
X0 VCC__label1xt0 n VSS rppd l=2u w=2u b=0
X1 n VCC__label1xt1 VSS rppd l=2u w=2u b=0
R0 VCC VCC__label1xt0 0.5
R1 VCC VCC__label1xt1 0.5
R2 B B__label2xt0 0.1
R3 E E__label3xt0 0.1
C0 n VSS 2e-15
.ends whole
