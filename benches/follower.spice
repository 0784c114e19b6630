* QENC2 output follower fixture
* Two Nx=8 devices make the planned 16 emitters at JF. The base hangs from VCC
* through the summing load, held at the mid-scale level q = 1.5 by an ideal sink.
.subckt follower_fixture VCC VEE OUT
RLOAD VCC BASE 200
ISUM BASE VEE 1.5m
RCOLLECTOR VCC COLLECTOR 30
XQA COLLECTOR BASE OUT VEE npn13G2 Nx=8
XQB COLLECTOR BASE OUT VEE npn13G2 Nx=8
RPULL OUT VEE 300
.ends
