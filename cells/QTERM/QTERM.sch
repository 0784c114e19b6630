v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Series source termination} 0 -260 0 0 0.4 0.4 {}
T {R1 (about 38.5 Ohm) is sized with QENC2's own follower,
whose output resistance rises with frequency.} 240 -140 0 0 0.2 0.2 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=FOLLOWER}
C {iopin.sym} 0 -150 0 0 {name=p2 lab=PAD}
C {iopin.sym} 0 -120 0 0 {name=p3 lab=VCC}
C {iopin.sym} 0 -90 0 0 {name=p4 lab=VEE}
C {sg13g2_pr/rppd.sym} 200 -120 0 0 {name=R1 w=16e-6 l=2.1e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -150 0 1 {name=l1 sig_type=std_logic lab=FOLLOWER}
C {lab_pin.sym} 200 -90 0 1 {name=l2 sig_type=std_logic lab=PAD}
C {sg13g2_pr/ptap1.sym} 340 -120 0 0 {name=R2 model=ptap1 spiceprefix=X w=2e-6 l=2e-6}
C {lab_pin.sym} 340 -150 0 1 {name=l3 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 340 -90 0 1 {name=l4 sig_type=std_logic lab=VEE}
