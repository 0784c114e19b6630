v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {QENC2: two bits onto one pad at four levels, q = 2 b1 + b0} -1440 -900 0 0 0.5 0.5 {}
T {Input buffers} -1000 -760 0 0 0.4 0.4 {}
T {Weighted switches: 2 I for b1, I for b0, into one load} -180 -760 0 0 0.4 0.4 {}
T {Output follower} 1200 -760 0 0 0.4 0.4 {}
T {Bias: IREF copied onto VCS} -1440 -40 0 0 0.4 0.4 {}
T {Limit and cascode bases} -420 -40 0 0 0.4 0.4 {}
T {Every source emitter runs at one IREF (25 uA), as the bias diode does,
so a source of n IREF has Nx = n. A unit current I is four sources of Nx = 5,
so their mismatch averages over more devices.} -180 -140 0 0 0.2 0.2 {}
T {I RL sets the step at the pad to QREF's reference spacing,
so each level sits midway between two references.} 460 -700 0 0 0.2 0.2 {}
T {RCM keeps the input transistors under 0.3 V Vbc at 3.6 V and 125 C,
and RT1, RT0 keep their sources under 1.5 V Vce there.} -1000 -140 0 0 0.2 0.2 {}
T {Two devices a side at twice the current halve the servo's offset,
the largest share of the step's mismatch. RVH and RVG hang the helper's
collector on a divider, so it moves with only part of VCC.} -1440 420 0 0 0.2 0.2 {}
T {VLB and VCB stand 0.1 V and 1.42 V under VCC at 4 IREF. VCB is set for the
sources' Vcb at 3.0 V and -40 C, where the cascodes keep 0.1 V to spare.} -420 420 0 0 0.2 0.2 {}
T {QLIM pulls SUM down once the follower current drops FC a VBE under VLB.
It saturates before the line current is held, so a short to VEE
still gives about 3.2 mA an emitter at ff.} 1180 -120 0 0 0.2 0.2 {}
T {RZ and CCOMP hold the servo's phase margin: CCOMP makes VO the dominant pole,
and the zero of RZ offsets the pole that QVH and CVCS add on VCS.} -180 80 0 0 0.2 0.2 {}
T {IREF0 to IREF15, VR15 and VR25 run through the cell for the row} -1440 640 0 0 0.2 0.2 {}
N -1380 -600 -1340 -600 {lab=B1}
N -1340 -600 -1340 -400 {lab=B1}
N -1340 -400 -920 -400 {lab=B1}
N -1380 -160 -620 -160 {lab=B0}
N -620 -400 -620 -160 {lab=B0}
N -620 -400 -580 -400 {lab=B0}
N -760 -590 -760 -560 {lab=CM}
N -880 -560 -420 -560 {lab=CM}
N -880 -560 -880 -530 {lab=CM}
N -760 -560 -760 -530 {lab=CM}
N -540 -560 -540 -530 {lab=CM}
N -420 -560 -420 -530 {lab=CM}
N -880 -470 -880 -430 {lab=D1N}
N -760 -470 -760 -430 {lab=D1}
N -880 -370 -760 -370 {lab=T1}
N -820 -370 -820 -350 {lab=T1}
N -540 -470 -540 -430 {lab=D0N}
N -420 -470 -420 -430 {lab=D0}
N -540 -370 -420 -370 {lab=T0}
N -480 -370 -480 -350 {lab=T0}
N 80 -440 80 -470 {lab=SUM}
N 120 -440 120 -470 {lab=DUM}
N 100 -320 100 -280 {lab=K1}
N -200 -280 500 -280 {lab=K1}
N -200 -280 -200 -260 {lab=K1}
N -100 -280 -100 -260 {lab=K1}
N 0 -280 0 -260 {lab=K1}
N 100 -280 100 -260 {lab=K1}
N 200 -280 200 -260 {lab=K1}
N 300 -280 300 -260 {lab=K1}
N 400 -280 400 -260 {lab=K1}
N 500 -280 500 -260 {lab=K1}
N 780 -440 780 -470 {lab=SUM}
N 820 -440 820 -470 {lab=DUM}
N 800 -320 800 -280 {lab=K0}
N 700 -280 1000 -280 {lab=K0}
N 700 -280 700 -260 {lab=K0}
N 800 -280 800 -260 {lab=K0}
N 900 -280 900 -260 {lab=K0}
N 1000 -280 1000 -260 {lab=K0}
N 1300 -570 1300 -450 {lab=FC}
N 1300 -520 1420 -520 {lab=FC}
N 1420 -520 1420 -450 {lab=FC}
N 1300 -390 1300 -340 {lab=OUT}
N 1420 -390 1420 -340 {lab=OUT}
N 1300 -340 1520 -340 {lab=OUT}
N 1520 -340 1640 -340 {lab=OUT}
N -1120 100 -1120 50 {lab=IREF}
N -1120 50 -1080 50 {lab=IREF}
N -1080 50 -1080 70 {lab=IREF}
N -1380 50 -1120 50 {lab=IREF}
N -1080 50 -1000 50 {lab=IREF}
N -1000 50 -1000 100 {lab=IREF}
N -1000 100 -980 100 {lab=IREF}
N -940 130 -940 170 {lab=VT}
N -840 130 -840 170 {lab=VT}
N -740 130 -740 170 {lab=VT}
N -640 130 -640 170 {lab=VT}
N -940 170 -640 170 {lab=VT}
N -790 170 -790 200 {lab=VT}
N -740 70 -740 40 {lab=VBX}
N -740 40 -640 40 {lab=VBX}
N -640 40 -640 70 {lab=VBX}
N -640 40 -580 40 {lab=VBX}
N -580 40 -580 -20 {lab=VBX}
N -580 -80 -580 -120 {lab=VO}
N -580 -100 -520 -100 {lab=VO}
N -940 70 -940 0 {lab=VCS}
N -840 70 -840 0 {lab=VCS}
N -940 0 -840 0 {lab=VCS}
N -340 -200 -340 -170 {lab=VLB}
N -340 -110 -340 -80 {lab=VCB}
N -340 -20 -340 0 {lab=VCX}
N -220 130 -220 160 {lab=VZ}
N -480 -120 -480 -80 {lab=VHC}
C {iopin.sym} -1440 -840 0 1 {name=p1 lab=VCC}
C {iopin.sym} -1440 -810 0 1 {name=p2 lab=VEE}
C {ipin.sym} -1380 -600 0 0 {name=p3 lab=B1}
C {ipin.sym} -1380 -160 0 0 {name=p4 lab=B0}
C {opin.sym} 1640 -340 0 0 {name=p5 lab=OUT}
C {ipin.sym} -1380 50 0 0 {name=p6 lab=IREF}
C {iopin.sym} -1440 -780 0 1 {name=p7 lab=VR05}
C {iopin.sym} -1440 680 0 1 {name=p8 lab=VR15}
C {iopin.sym} -1440 710 0 1 {name=p9 lab=VR25}
C {iopin.sym} -1440 740 0 1 {name=p10 lab=IREF0}
C {iopin.sym} -1440 770 0 1 {name=p11 lab=IREF1}
C {iopin.sym} -1440 800 0 1 {name=p12 lab=IREF2}
C {iopin.sym} -1440 830 0 1 {name=p13 lab=IREF3}
C {iopin.sym} -1320 740 0 1 {name=p14 lab=IREF4}
C {iopin.sym} -1320 770 0 1 {name=p15 lab=IREF5}
C {iopin.sym} -1320 800 0 1 {name=p16 lab=IREF6}
C {iopin.sym} -1320 830 0 1 {name=p17 lab=IREF7}
C {iopin.sym} -1200 740 0 1 {name=p18 lab=IREF8}
C {iopin.sym} -1200 770 0 1 {name=p19 lab=IREF9}
C {iopin.sym} -1200 800 0 1 {name=p20 lab=IREF10}
C {iopin.sym} -1200 830 0 1 {name=p21 lab=IREF11}
C {iopin.sym} -1080 740 0 1 {name=p22 lab=IREF12}
C {iopin.sym} -1080 770 0 1 {name=p23 lab=IREF13}
C {iopin.sym} -1080 800 0 1 {name=p24 lab=IREF14}
C {iopin.sym} -1080 830 0 1 {name=p25 lab=IREF15}
C {sg13g2_pr/npn13G2.sym} -1100 100 0 0 {name=QIN model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1080 160 0 0 {name=RIN w=1e-6 l=6.72e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/npn13G2.sym} -960 100 0 0 {name=QVAA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -720 100 0 1 {name=QVBA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -860 100 0 0 {name=QVAB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -620 100 0 1 {name=QVBB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -790 230 0 0 {name=RVT w=1e-6 l=7.47e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -580 -150 0 0 {name=RVO w=0.5e-6 l=9.08e-6 model=rppd body=VEE spiceprefix=X b=5 m=1}
C {sg13g2_pr/rppd.sym} -580 -50 0 0 {name=RVX w=0.5e-6 l=9.23e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} -480 -150 0 0 {name=RVH w=0.5e-6 l=8.49e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -480 -50 0 0 {name=RVG w=0.5e-6 l=9.81e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/npn13G2.sym} -500 100 0 1 {name=QVH model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -400 160 0 0 {name=RVP w=0.5e-6 l=9.12e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/cap_cmim.sym} -300 160 0 0 {name=CVCS model=cap_cmim w=30e-6 l=22.5e-6 spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} -220 100 0 0 {name=RZ w=0.5e-6 l=1.69e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -220 190 0 0 {name=CCOMP model=cap_cmim w=16.7e-6 l=20e-6 spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} -340 -230 0 0 {name=RCB1 w=0.5e-6 l=1.67e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -340 -140 0 0 {name=RCB2 w=0.5e-6 l=5.81e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/rppd.sym} -340 -50 0 0 {name=RCB3 w=0.5e-6 l=9.46e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {parts/usrc.sym} -340 40 0 0 {name=XCB nx=4 rl=7.47e-6 rb=0 rw=1e-6}
C {sg13g2_pr/rppd.sym} -760 -620 0 0 {name=RCM w=1e-6 l=4.45e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -760 -500 0 0 {name=RB1P w=1e-6 l=4.37e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -880 -500 0 0 {name=RB1N w=1e-6 l=4.37e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -900 -400 0 0 {name=QI1A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -740 -400 0 1 {name=QI1B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -820 -320 0 0 {name=RT1 w=1e-6 l=5.34e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {parts/usrc.sym} -820 -250 0 0 {name=XT1S nx=10 rl=2.82e-6 rb=0 rw=1e-6}
C {sg13g2_pr/rppd.sym} -420 -500 0 0 {name=RB0P w=1e-6 l=4.37e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -540 -500 0 0 {name=RB0N w=1e-6 l=4.37e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -560 -400 0 0 {name=QI0A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -400 -400 0 1 {name=QI0B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -480 -320 0 0 {name=RT0 w=1e-6 l=5.34e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {parts/usrc.sym} -480 -250 0 0 {name=XT0S nx=10 rl=2.82e-6 rb=0 rw=1e-6}
C {parts/pair.sym} 100 -380 0 0 {name=XW1 nx=1 nk=1}
C {parts/usrc.sym} -200 -220 0 0 {name=XS1A nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {parts/usrc.sym} -100 -220 0 0 {name=XS1B nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {parts/usrc.sym} 0 -220 0 0 {name=XS1C nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {parts/usrc.sym} 100 -220 0 0 {name=XS1D nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {parts/usrc.sym} 200 -220 0 0 {name=XS1E nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {parts/usrc.sym} 300 -220 0 0 {name=XS1F nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {parts/usrc.sym} 400 -220 0 0 {name=XS1G nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {parts/usrc.sym} 500 -220 0 0 {name=XS1H nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {parts/pair.sym} 800 -380 0 0 {name=XW0 nx=1 nk=1}
C {parts/usrc.sym} 700 -220 0 0 {name=XS0A nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {parts/usrc.sym} 800 -220 0 0 {name=XS0B nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {parts/usrc.sym} 900 -220 0 0 {name=XS0C nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {parts/usrc.sym} 1000 -220 0 0 {name=XS0D nx=5 rl=5.92e-6 rb=0 rw=1e-6}
C {sg13g2_pr/rppd.sym} 300 -620 0 0 {name=RL w=4e-6 l=5.89e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 -620 0 0 {name=RLD w=4e-6 l=5.89e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 -600 0 0 {name=RFC w=10e-6 l=0.81e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1280 -420 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1400 -420 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} 1520 -310 0 0 {name=RPD w=9.5e-6 l=10.33e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1180 -200 0 0 {name=QLIM model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/ptap1.sym} -1200 -500 0 0 {name=RTAP model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} -1440 -840 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -1440 -810 0 0 {name=l2 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1440 -780 0 0 {name=l3 sig_type=std_logic lab=VR05}
C {lab_pin.sym} -1440 680 0 0 {name=l4 sig_type=std_logic lab=VR15}
C {lab_pin.sym} -1440 710 0 0 {name=l5 sig_type=std_logic lab=VR25}
C {lab_pin.sym} -1080 100 0 1 {name=l10 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1080 190 0 1 {name=l11 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -940 100 0 1 {name=l12 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -840 100 0 1 {name=l13 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -740 100 0 0 {name=l14 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -640 100 0 0 {name=l15 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -880 100 0 0 {name=l16 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -700 100 0 1 {name=l17 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -600 100 0 1 {name=l18 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -790 260 0 1 {name=l19 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -580 -180 0 1 {name=l20 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -480 -180 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -480 -120 0 1 {name=l22 sig_type=std_logic lab=VHC}
C {lab_pin.sym} -480 -20 0 1 {name=l23 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -520 -100 0 1 {name=l24 sig_type=std_logic lab=VO}
C {lab_pin.sym} -520 70 0 1 {name=l25 sig_type=std_logic lab=VHC}
C {lab_pin.sym} -480 100 0 0 {name=l26 sig_type=std_logic lab=VO}
C {lab_pin.sym} -520 100 0 1 {name=l27 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -520 130 0 1 {name=l28 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -400 130 0 1 {name=l29 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -400 190 0 1 {name=l30 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -300 130 0 1 {name=l31 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -300 190 0 1 {name=l32 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -890 0 0 0 {name=l33 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -340 -260 0 1 {name=l34 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -340 -185 0 0 {name=l35 sig_type=std_logic lab=VLB}
C {lab_wire.sym} -340 -95 0 0 {name=l36 sig_type=std_logic lab=VCB}
C {lab_pin.sym} -380 40 0 0 {name=l37 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -340 80 0 1 {name=l38 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -760 -650 0 1 {name=l40 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -640 -560 0 0 {name=l41 sig_type=std_logic lab=CM}
C {lab_wire.sym} -880 -450 0 0 {name=l42 sig_type=std_logic lab=D1N}
C {lab_wire.sym} -760 -450 0 0 {name=l43 sig_type=std_logic lab=D1}
C {lab_pin.sym} -880 -400 0 1 {name=l44 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -760 -400 0 0 {name=l45 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -720 -400 0 1 {name=l46 sig_type=std_logic lab=VR05}
C {lab_pin.sym} -860 -250 0 0 {name=l47 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -820 -210 0 1 {name=l48 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -540 -450 0 0 {name=l49 sig_type=std_logic lab=D0N}
C {lab_wire.sym} -420 -450 0 0 {name=l50 sig_type=std_logic lab=D0}
C {lab_pin.sym} -540 -400 0 1 {name=l51 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -420 -400 0 0 {name=l52 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -380 -400 0 1 {name=l53 sig_type=std_logic lab=VR05}
C {lab_pin.sym} -520 -250 0 0 {name=l54 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -480 -210 0 1 {name=l55 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 80 -470 0 0 {name=l60 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 120 -470 0 1 {name=l61 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 40 -400 0 0 {name=l62 sig_type=std_logic lab=D1}
C {lab_pin.sym} 160 -400 0 1 {name=l63 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 40 -360 0 0 {name=l64 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 120 -320 0 1 {name=l65 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -240 -220 0 0 {name=l66 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -200 -180 0 1 {name=l67 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -140 -220 0 0 {name=l68 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -100 -180 0 1 {name=l69 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -40 -220 0 0 {name=l70 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 0 -180 0 1 {name=l71 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 60 -220 0 0 {name=l72 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 100 -180 0 1 {name=l73 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 160 -220 0 0 {name=l74 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 200 -180 0 1 {name=l75 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 260 -220 0 0 {name=l76 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 300 -180 0 1 {name=l77 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 360 -220 0 0 {name=l78 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 400 -180 0 1 {name=l79 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 460 -220 0 0 {name=l80 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 500 -180 0 1 {name=l81 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 780 -470 0 0 {name=l82 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 820 -470 0 1 {name=l83 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 740 -400 0 0 {name=l84 sig_type=std_logic lab=D0}
C {lab_pin.sym} 860 -400 0 1 {name=l85 sig_type=std_logic lab=D0N}
C {lab_pin.sym} 740 -360 0 0 {name=l86 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 820 -320 0 1 {name=l87 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 660 -220 0 0 {name=l88 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 700 -180 0 1 {name=l89 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 760 -220 0 0 {name=l90 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 800 -180 0 1 {name=l91 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 860 -220 0 0 {name=l92 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 900 -180 0 1 {name=l93 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 960 -220 0 0 {name=l94 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 1000 -180 0 1 {name=l95 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 300 -650 0 1 {name=l96 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 300 -590 0 1 {name=l97 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 400 -650 0 1 {name=l98 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 400 -590 0 1 {name=l99 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 1300 -630 0 1 {name=l100 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 1360 -520 0 0 {name=l101 sig_type=std_logic lab=FC}
C {lab_pin.sym} 1260 -420 0 0 {name=l102 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1380 -420 0 0 {name=l103 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1300 -420 0 1 {name=l104 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1420 -420 0 1 {name=l105 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1520 -280 0 1 {name=l106 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1200 -230 0 1 {name=l107 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1160 -200 0 0 {name=l108 sig_type=std_logic lab=VLB}
C {lab_pin.sym} 1200 -170 0 1 {name=l109 sig_type=std_logic lab=FC}
C {lab_pin.sym} 1200 -200 0 1 {name=l110 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1200 -530 0 1 {name=l111 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1200 -470 0 1 {name=l112 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1080 130 0 1 {name=l113 sig_type=std_logic lab=EIN}
C {lab_wire.sym} 150 -280 0 0 {name=l114 sig_type=std_logic lab=K1}
C {lab_wire.sym} 750 -280 0 0 {name=l115 sig_type=std_logic lab=K0}
C {lab_wire.sym} -850 -370 0 0 {name=l116 sig_type=std_logic lab=T1}
C {lab_wire.sym} -510 -370 0 0 {name=l117 sig_type=std_logic lab=T0}
C {lab_pin.sym} -820 -290 0 1 {name=l118 sig_type=std_logic lab=TS1}
C {lab_pin.sym} -480 -290 0 1 {name=l119 sig_type=std_logic lab=TS0}
C {lab_wire.sym} -690 40 0 0 {name=l120 sig_type=std_logic lab=VBX}
C {lab_wire.sym} -340 -10 0 0 {name=l121 sig_type=std_logic lab=VCX}
C {lab_wire.sym} -890 170 0 0 {name=l122 sig_type=std_logic lab=VT}
C {lab_pin.sym} -220 70 0 1 {name=l123 sig_type=std_logic lab=VO}
C {lab_wire.sym} -220 145 0 0 {name=l124 sig_type=std_logic lab=VZ}
C {lab_pin.sym} -220 220 0 1 {name=l125 sig_type=std_logic lab=VEE}
