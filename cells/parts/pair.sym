v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname nx=@nx nk=@nk"
template="name=XW nx=1 nk=1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 20 -40 20 {}
L 4 0 40 0 60 {}
L 4 20 40 20 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=CA dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=CB dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=INA dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=INB dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=VK dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=K dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VEE dir=inout}
T {@name} 45 -40 0 0 0.2 0.2 {}
T {pair} -15 -10 0 0 0.2 0.2 {}
T {split tail} -25 5 0 0 0.15 0.15 {}
