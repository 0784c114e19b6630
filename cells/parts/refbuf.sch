v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer amplifier: VR held on the replica level P} -320 -420 0 0 0.4 0.4 {}
T {Two stages with Miller caps CM and CN. The tail source under T is drawn in QREF,
because VR25's pair has no tail resistor.} -320 -380 0 0 0.15 0.15 {}
N -200 -170 -200 -140 {lab=A}
N -200 -80 -200 -70 {lab=AC}
N -80 -170 -80 -140 {lab=B}
N -80 -80 -80 -70 {lab=BC}
N -200 50 -80 50 {lab=T}
N -140 50 -140 100 {lab=T}
N -300 -40 -240 -40 {lab=VR}
N 0 -40 -40 -40 {lab=P}
N 120 -170 120 -90 {lab=D}
N 240 -220 240 -190 {lab=G}
N 240 -130 240 -90 {lab=H}
N 240 -205 420 -205 {lab=G}
N 120 -30 240 -30 {lab=S}
N 180 -30 180 0 {lab=S}
N 100 90 140 90 {lab=VCS}
C {iopin.sym} -40 -300 0 0 {name=p1 lab=VCC}
C {ipin.sym} -300 -40 0 0 {name=p2 lab=VR}
C {ipin.sym} 0 -40 2 0 {name=p3 lab=P}
C {ipin.sym} 100 90 0 0 {name=p4 lab=VCS}
C {iopin.sym} -140 100 1 0 {name=p5 lab=T}
C {opin.sym} 420 -205 0 0 {name=p6 lab=G}
C {iopin.sym} 180 220 1 0 {name=p7 lab=VEE}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=RCA w=0.5e-6 l=9.31e-6 model=rppd body=VEE spiceprefix=X b=13 m=1}
C {sg13g2_pr/rppd.sym} -80 -200 0 0 {name=RCB w=0.5e-6 l=9.31e-6 model=rppd body=VEE spiceprefix=X b=13 m=1}
C {sg13g2_pr/rppd.sym} -200 -110 0 0 {name=RAS w=0.5e-6 l=rasl model=rppd body=VEE spiceprefix=X b=rasb m=1}
C {sg13g2_pr/rppd.sym} -80 -110 0 0 {name=RBS w=0.5e-6 l=rasl model=rppd body=VEE spiceprefix=X b=rasb m=1}
C {sg13g2_pr/npn13G2.sym} -220 -40 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -60 -40 0 1 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -200 20 0 0 {name=REA w=0.5e-6 l=real model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -80 20 0 0 {name=REB w=0.5e-6 l=real model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 -200 0 0 {name=RCCD w=0.5e-6 l=8.09e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} 240 -250 0 0 {name=RCG w=0.5e-6 l=rcgl model=rppd body=VEE spiceprefix=X b=rcgb m=1}
C {sg13g2_pr/rppd.sym} 240 -160 0 0 {name=RCH w=0.5e-6 l=7.13e-6 model=rppd body=VEE spiceprefix=X b=5 m=1}
C {sg13g2_pr/npn13G2.sym} 100 -60 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 260 -60 0 1 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 180 30 0 0 {name=RTS w=0.5e-6 l=8.63e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/npn13G2.sym} 160 90 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 180 150 0 0 {name=RSE w=0.5e-6 l=7.28e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/cap_cmim.sym} 340 -160 0 0 {name=CM model=cap_cmim w=13.34e-6 l=10e-6 spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 40 -160 0 0 {name=CN model=cap_cmim w=13.34e-6 l=10e-6 spiceprefix=X m=1}
C {lab_pin.sym} -40 -300 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -200 -230 0 1 {name=l2 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -80 -230 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 120 -230 0 1 {name=l4 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 240 -280 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -200 -155 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_wire.sym} -80 -155 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} -200 -70 0 1 {name=l8 sig_type=std_logic lab=AC}
C {lab_pin.sym} -80 -70 0 0 {name=l9 sig_type=std_logic lab=BC}
C {lab_pin.sym} -200 -40 0 1 {name=l10 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -80 -40 0 0 {name=l11 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -200 -10 0 1 {name=l12 sig_type=std_logic lab=EA}
C {lab_pin.sym} -80 -10 0 0 {name=l13 sig_type=std_logic lab=EB}
C {lab_wire.sym} -110 50 0 0 {name=l14 sig_type=std_logic lab=T}
C {lab_pin.sym} 80 -60 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 -60 0 1 {name=l16 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 -60 0 1 {name=l17 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 240 -60 0 0 {name=l18 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 120 -130 0 0 {name=l19 sig_type=std_logic lab=D}
C {lab_wire.sym} 240 -110 0 0 {name=l20 sig_type=std_logic lab=H}
C {lab_wire.sym} 150 -30 0 0 {name=l21 sig_type=std_logic lab=S}
C {lab_pin.sym} 180 60 0 1 {name=l22 sig_type=std_logic lab=SC}
C {lab_pin.sym} 180 90 0 1 {name=l23 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 180 120 0 1 {name=l24 sig_type=std_logic lab=SE}
C {lab_pin.sym} 180 180 0 1 {name=l25 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 180 220 0 1 {name=l26 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 340 -190 0 1 {name=l27 sig_type=std_logic lab=G}
C {lab_pin.sym} 340 -130 0 1 {name=l28 sig_type=std_logic lab=B}
C {lab_pin.sym} 40 -190 0 0 {name=l29 sig_type=std_logic lab=D}
C {lab_pin.sym} 40 -130 0 0 {name=l30 sig_type=std_logic lab=A}
