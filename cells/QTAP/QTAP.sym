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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IOVDD dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=IOVSS dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=VDD dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {IOVDD} -35 -25 0 0 0.15 0.15 {}
T {IOVSS} -35 15 0 0 0.15 0.15 {}
T {VDD} 35 -25 0 1 0.15 0.15 {}
T {VSS} 35 15 0 1 0.15 0.15 {}
T {pad-ring tap} -30 25 0 0 0.12 0.12 {}
