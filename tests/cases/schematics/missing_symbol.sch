v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {A part whose symbol does not exist} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VCC}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VEE}
C {parts/nosuch.sym} 0 0 0 0 {name=XW1}
C {parts/usrc.sym} 200 0 0 0 {name=XS1 nx=1 rl=5.92e-6 rb=0 rw=1e-6}
C {lab_pin.sym} 200 -40 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} 160 0 0 0 {name=l2 lab=VCC}
C {lab_pin.sym} 200 40 0 1 {name=l3 lab=VEE}
