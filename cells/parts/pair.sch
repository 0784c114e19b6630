v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Current-switch pair over a split tail} -180 -210 0 0 0.4 0.4 {}
T {The cascode QK holds the pair's tail a VBE under VK, so the sources under K see no swing.} -180 -170 0 0 0.2 0.2 {}
N -20 -70 -20 -30 {lab=CA}
N 20 -70 20 -30 {lab=CB}
N -100 0 -60 0 {lab=INA}
N 60 0 100 0 {lab=INB}
N -20 30 20 30 {lab=W}
N 0 30 0 70 {lab=W}
N -100 100 -40 100 {lab=VK}
N 0 130 0 170 {lab=K}
C {iopin.sym} -20 -70 3 0 {name=p1 lab=CA}
C {iopin.sym} 20 -70 3 0 {name=p2 lab=CB}
C {ipin.sym} -100 0 0 0 {name=p3 lab=INA}
C {ipin.sym} 100 0 2 0 {name=p4 lab=INB}
C {ipin.sym} -100 100 0 0 {name=p5 lab=VK}
C {iopin.sym} 0 170 1 0 {name=p6 lab=K}
C {iopin.sym} 100 170 1 0 {name=p7 lab=VEE}
C {sg13g2_pr/npn13G2.sym} -40 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=nx}
C {sg13g2_pr/npn13G2.sym} 40 0 0 1 {name=QB model=npn13G2 spiceprefix=X Nx=nx}
C {sg13g2_pr/npn13G2.sym} -20 100 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=nk}
C {lab_wire.sym} 0 50 0 0 {name=l1 sig_type=std_logic lab=W}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 0 100 0 1 {name=l4 sig_type=std_logic lab=VEE}
