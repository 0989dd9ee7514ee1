* Device voltage test cells: two npn13G2 and two sg13_lv MOS on two levels of hierarchy.
* Every pin sits on a fixed source, so each device voltage is known by hand.

.subckt stress_top c1 b1 e1 d1 g1 s1 c2 b2 e2 g2 s2 vss
xq1 c1 b1 e1 vss npn13G2 Nx=1
xm1 d1 g1 s1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xunit c2 b2 e2 g2 s2 vss stress_unit
.ends stress_top

* The inner node lift sits 0.25 V above e, and is the emitter of xq2 and the drain of xm2.
.subckt stress_unit c b e g s vss
vlift lift e 0.25
xq2 c b lift vss npn13G2
+ Nx=1
xm2 lift g s vss sg13_lv_pmos w=1.0u l=0.13u ng=1 $ pmos with its drain inside the cell
xr1 c vss vss rppd w=1.0u l=20.0u
.ends stress_unit
