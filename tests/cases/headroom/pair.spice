* Two-transistor cell for the headroom scan
.subckt pair vcc in out vee
xq1 c1 in e1 vee npn13G2 Nx=1
xq2 vcc c1 out vee npn13G2
+ Nx = 4
r1 vcc c1 1k
r2 e1 vee 1k
r3 out vee 500
.ends pair
