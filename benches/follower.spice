* QENC2 output follower fixture
* Two Nx=8 devices make the planned 16 emitters at JF. The base hangs from VCC
* through the summing load, held at level q by an ideal sink of q unit currents.
.subckt follower_fixture VCC VEE OUT q=1.5
RLOAD VCC BASE 200
ISUM BASE VEE {q * 1m}
RCOLLECTOR VCC COLLECTOR 30
XFOLLOWA COLLECTOR BASE OUT VEE npn13G2 Nx=8
XFOLLOWB COLLECTOR BASE OUT VEE npn13G2 Nx=8
RPULL OUT VEE 300
.ends
