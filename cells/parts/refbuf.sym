v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname rasl=@rasl rasb=@rasb real=@real rcgl=@rcgl rcgb=@rcgb"
template="name=X05 rasl=7.48e-6 rasb=1 real=1.19e-6 rcgl=5.95e-6 rcgb=3"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 0 -60 0 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VCC dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VR dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=P dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=VCS dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=T dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=G dir=out}
B 5 17.5 57.5 22.5 62.5 {name=VEE dir=inout}
T {@name} 45 -40 0 0 0.2 0.2 {}
T {VR} -37 -27 0 0 0.15 0.15 {}
T {P} -37 13 0 0 0.15 0.15 {}
