v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname nx=@nx rl=@rl rb=@rb rw=@rw"
template="name=XS nx=1 rl=5.92e-6 rb=0 rw=1e-6"
}
V {}
S {}
E {}
L 4 0 -40 0 -20 {}
L 4 -40 0 -20 0 {}
L 4 0 20 0 40 {}
L 4 -20 -20 20 -20 {}
L 4 20 -20 20 20 {}
L 4 20 20 -20 20 {}
L 4 -20 20 -20 -20 {}
L 4 0 -14 0 14 {}
L 4 -4 8 0 14 {}
L 4 4 8 0 14 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=C dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=B dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=VEE dir=inout}
T {@name} 25 -20 0 0 0.2 0.2 {}
T {Nx=@nx} 25 -6 0 0 0.2 0.2 {}
T {l=@rl b=@rb} 25 8 0 0 0.2 0.2 {}
