* Ideal stand-ins for the group bench's cells: exact levels and references, no rail current
.subckt QREF VCC VEE VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15
V05 VCC VR05 1.0
V15 VCC VR15 1.2
V25 VCC VR25 1.4
.ends QREF
.subckt QENC2 VCC VEE B1 B0 OUT IREF VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 offset=0
BOUT OUT 0 V = V(VR05) + 0.1 - 0.2 * (2 * (V(B1) > V(VR05)) + (V(B0) > V(VR05))) + offset
.ends QENC2
.subckt QTERM FOLLOWER PAD VCC VEE
RT FOLLOWER PAD 1
.ends QTERM
.subckt QDEC2 VCC VEE Q B1 B0 IREF VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15
RB1 B1 VEE 1k
RB0 B0 VEE 1k
.ends QDEC2
.subckt QTAP IOVDD IOVSS VDD VSS
CW IOVDD IOVSS 1f
.ends QTAP
