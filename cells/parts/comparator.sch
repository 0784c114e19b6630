v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Comparator: q against one reference} -220 -260 0 0 0.4 0.4 {}
T {The tail is a resistor, because at 3.0 V and -40 C the VR25 tail stands about 0.7 V above VEE,
too little for a source. The pair switches where its bases are equal whatever its current.
RKA and RKB keep about 45 uA in each cascode, so an off side does not float up and take 30 ps to return.} -220 -220 0 0 0.15 0.15 {}
N -40 70 -40 30 {lab=CA}
N 40 70 40 30 {lab=CB}
N -40 130 40 130 {lab=T}
N 0 130 0 150 {lab=T}
N -40 50 -140 50 {lab=CA}
N 40 50 140 50 {lab=CB}
N -40 -60 -40 -30 {lab=PA}
N 40 -60 40 -30 {lab=PB}
N -40 -45 -180 -45 {lab=PA}
N 40 -45 180 -45 {lab=PB}
N -40 -120 40 -120 {lab=CM}
N 0 -120 0 -160 {lab=CM}
N -180 100 -80 100 {lab=QI}
N 80 100 180 100 {lab=VR}
N -180 0 -80 0 {lab=VYQ}
N 80 0 180 0 {lab=VYR}
N 0 210 0 260 {lab=VEE}
C {opin.sym} -180 -45 2 0 {name=p1 lab=PA}
C {iopin.sym} 0 -160 3 0 {name=p2 lab=CM}
C {opin.sym} 180 -45 0 0 {name=p3 lab=PB}
C {ipin.sym} -180 100 0 0 {name=p4 lab=QI}
C {ipin.sym} -180 0 0 0 {name=p5 lab=VYQ}
C {ipin.sym} 180 100 2 0 {name=p6 lab=VR}
C {ipin.sym} 180 0 2 0 {name=p7 lab=VYR}
C {iopin.sym} 0 260 1 0 {name=p8 lab=VEE}
C {sg13g2_pr/npn13G2.sym} -60 100 0 0 {name=QPA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 60 100 0 1 {name=QPB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RT w=1e-6 l=rtl model=rppd body=VEE spiceprefix=X b=rtb m=1}
C {sg13g2_pr/npn13G2.sym} -60 0 0 0 {name=QKA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 60 0 0 1 {name=QKB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -140 80 0 0 {name=RKA w=0.5e-6 l=9.05e-6 model=rppd body=VEE spiceprefix=X b=9 m=1}
C {sg13g2_pr/rppd.sym} 140 80 0 0 {name=RKB w=0.5e-6 l=9.05e-6 model=rppd body=VEE spiceprefix=X b=9 m=1}
C {sg13g2_pr/rppd.sym} -40 -90 0 0 {name=RLA w=1e-6 l=1.47e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 40 -90 0 0 {name=RLB w=1e-6 l=1.47e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_wire.sym} 0 130 0 0 {name=l1 sig_type=std_logic lab=T}
C {lab_wire.sym} -90 50 0 0 {name=l2 sig_type=std_logic lab=CA}
C {lab_wire.sym} 90 50 0 0 {name=l3 sig_type=std_logic lab=CB}
C {lab_pin.sym} -40 100 0 1 {name=l4 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 40 100 0 0 {name=l5 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -40 0 0 1 {name=l6 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 40 0 0 0 {name=l7 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -140 110 0 1 {name=l8 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 140 110 0 1 {name=l9 sig_type=std_logic lab=VEE}
