v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -220 80 220 {}
L 4 -100 -200 -80 -200 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=VCC dir=inout}
T {VCC} -75 -206 0 0 0.2 0.2 {}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VEE dir=inout}
T {VEE} -75 -186 0 0 0.2 0.2 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=B1 dir=in}
T {B1} -75 -166 0 0 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=B0 dir=in}
T {B0} -75 -146 0 0 0.2 0.2 {}
L 4 80 -200 100 -200 {}
B 5 97.5 -202.5 102.5 -197.5 {name=OUT dir=out}
T {OUT} 75 -206 0 1 0.2 0.2 {}
L 4 80 -180 100 -180 {}
B 5 97.5 -182.5 102.5 -177.5 {name=IREF dir=in}
T {IREF} 75 -186 0 1 0.2 0.2 {}
L 4 80 -160 100 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=VR05 dir=inout}
T {VR05} 75 -166 0 1 0.2 0.2 {}
L 4 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=VR15 dir=inout}
T {VR15} 75 -146 0 1 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=VR25 dir=inout}
T {VR25} 75 -126 0 1 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=IREF0 dir=inout}
T {IREF0} 75 -106 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=IREF1 dir=inout}
T {IREF1} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=IREF2 dir=inout}
T {IREF2} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IREF3 dir=inout}
T {IREF3} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=IREF4 dir=inout}
T {IREF4} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=IREF5 dir=inout}
T {IREF5} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=IREF6 dir=inout}
T {IREF6} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=IREF7 dir=inout}
T {IREF7} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=IREF8 dir=inout}
T {IREF8} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=IREF9 dir=inout}
T {IREF9} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=IREF10 dir=inout}
T {IREF10} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=IREF11 dir=inout}
T {IREF11} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=IREF12 dir=inout}
T {IREF12} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=IREF13 dir=inout}
T {IREF13} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=IREF14 dir=inout}
T {IREF14} 75 174 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=IREF15 dir=inout}
T {IREF15} 75 194 0 1 0.2 0.2 {}
T {@symname} -75 -240 0 0 0.2 0.2 {}
T {@name} -75 225 0 0 0.2 0.2 {}
