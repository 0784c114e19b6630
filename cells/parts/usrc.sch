v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Unit current source} -120 -190 0 0 0.4 0.4 {}
T {The emitter resistor drops 0.2 V at one IREF an emitter, so a source of n IREF has Nx = n
and rl for 0.2 V / (n IREF).} -120 -150 0 0 0.2 0.2 {}
N 20 -60 20 -30 {lab=C}
N -60 0 -20 0 {lab=B}
N 20 30 20 50 {lab=E}
N 20 0 60 0 {lab=VEE}
N 60 0 60 130 {lab=VEE}
N 20 110 20 130 {lab=VEE}
N 20 130 60 130 {lab=VEE}
N 20 130 20 160 {lab=VEE}
C {iopin.sym} 20 -60 3 0 {name=p1 lab=C}
C {ipin.sym} -60 0 0 0 {name=p2 lab=B}
C {iopin.sym} 20 160 1 0 {name=p3 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q model=npn13G2 spiceprefix=X Nx=nx}
C {sg13g2_pr/rppd.sym} 20 80 0 0 {name=R w=rw l=rl model=rppd body=VEE spiceprefix=X b=rb m=1}
C {lab_wire.sym} 20 40 0 0 {name=l1 sig_type=std_logic lab=E}
