v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname rtl=@rtl rtb=@rtb"
template="name=X05 rtl=5.62e-6 rtb=1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -30 -60 -30 -40 {}
L 4 0 -60 0 -40 {}
L 4 30 -60 30 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 40 0 60 {}
B 5 -32.5 -62.5 -27.5 -57.5 {name=PA dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=CM dir=inout}
B 5 27.5 -62.5 32.5 -57.5 {name=PB dir=out}
B 5 -62.5 -22.5 -57.5 -17.5 {name=QI dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=VYQ dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=VR dir=in}
B 5 57.5 17.5 62.5 22.5 {name=VYR dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VEE dir=inout}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {q > VR ?} -25 -10 0 0 0.2 0.2 {}
T {tail l=@rtl} -35 45 0 0 0.15 0.15 {}
