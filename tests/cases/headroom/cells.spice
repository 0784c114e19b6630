* Cells for the headroom scan tests
.subckt limits vcc vee
xq1 c1 b1 e1 vee npn13G2 Nx=1
xq2 c2 b2 e2 vee npn13G2 Nx=1
xq3 c3 b3 e3 vee npn13G2 Nx=1
r1 vcc c1 1k
.ends limits

.subckt wide vcc vee
xq1 c1 b1 e1 vee npn13g2 nx=1
xq8 c8 b8 e8 vee npn13g2 nx=8
.ends wide
