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
B 4 -80 -200 80 200 {}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VCC dir=inout}
T {VCC} -75 -186 0 0 0.2 0.2 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=VEE dir=inout}
T {VEE} -75 -166 0 0 0.2 0.2 {}
L 4 80 -180 100 -180 {}
B 5 97.5 -182.5 102.5 -177.5 {name=VR05 dir=out}
T {VR05} 75 -186 0 1 0.2 0.2 {}
L 4 80 -160 100 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=VR15 dir=out}
T {VR15} 75 -166 0 1 0.2 0.2 {}
L 4 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=VR25 dir=out}
T {VR25} 75 -146 0 1 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=IREF0 dir=out}
T {IREF0} 75 -126 0 1 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=IREF1 dir=out}
T {IREF1} 75 -106 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=IREF2 dir=out}
T {IREF2} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=IREF3 dir=out}
T {IREF3} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IREF4 dir=out}
T {IREF4} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=IREF5 dir=out}
T {IREF5} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=IREF6 dir=out}
T {IREF6} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=IREF7 dir=out}
T {IREF7} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=IREF8 dir=out}
T {IREF8} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=IREF9 dir=out}
T {IREF9} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=IREF10 dir=out}
T {IREF10} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=IREF11 dir=out}
T {IREF11} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=IREF12 dir=out}
T {IREF12} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=IREF13 dir=out}
T {IREF13} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=IREF14 dir=out}
T {IREF14} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=IREF15 dir=out}
T {IREF15} 75 174 0 1 0.2 0.2 {}
T {@symname} -75 -220 0 0 0.2 0.2 {}
T {@name} -75 205 0 0 0.2 0.2 {}
