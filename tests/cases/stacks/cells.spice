* Encoder devices for the stack tests, one from each of two stacks
.subckt QENC2 vcc vee
xqi1a d1n b1 t1 vee npn13G2 Nx=1
xqw1a sum d1 w1 vee npn13G2 Nx=1
xqx1 spare b1 e9 vee npn13G2 Nx=1
.ends QENC2
