v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {QDEC2: four levels on one pad back to b1 and b0} -1440 -900 0 0 0.5 0.5 {}
T {Input and its bias} -1440 -640 0 0 0.4 0.4 {}
T {Comparators: q against VR05, VR15 and VR25} -800 -120 0 0 0.4 0.4 {}
T {Partial results: b01 on the VR05 switch, b1 and b02 on the VR15 switch, b02 on the VR25 switch} -800 -640 0 0 0.4 0.4 {}
T {Wired minimum: b0 = min(b01, b02) against MID} 440 -640 0 0 0.4 0.4 {}
T {b1 against MID} 1080 -640 0 0 0.4 0.4 {}
T {Output followers} 1420 -640 0 0 0.4 0.4 {}
T {Bias: IREF copied onto VCS} -1440 140 0 0 0.4 0.4 {}
T {Cascode bases and VX under VCC} -440 140 0 0 0.4 0.4 {}
T {An open input settles a VBE and 0.2 V under VCC, between VR05 and VR15.
With the line held at VCC the Q-side transistors saturate against their cascodes;
RQI (150 Ohm) holds the pin current under 1 mA.} -1440 -600 0 0 0.15 0.15 {}
T {PA is high when q is above the threshold, PB when it is below.} -800 -600 0 0 0.2 0.2 {}
T {MID takes 3/8 of a switch current, so a binary 1 sees more overdrive than a 0
and the high output level leaks less through the two wired inputs.} 440 -600 0 0 0.15 0.15 {}
T {The Q-side cascodes sit 0.2 V under VCC (VYQ), so the Q-side transistors stay under 0.3 V Vbc
at q = 0; the reference sides take 0.3 V (VYR). VX holds the bases of the split tails.} -440 500 0 0 0.15 0.15 {}
T {Every source emitter runs at one IREF (25 uA), as the bias diode does, so a source of n IREF has Nx = n.} -440 540 0 0 0.15 0.15 {}
T {RZ and CCOMP hold the servo's phase margin: CCOMP makes VO the dominant pole,
and the zero of RZ offsets the pole that QVH and CVCS add on VCS.} -520 420 0 0 0.2 0.2 {}
T {IREF0 to IREF15 run through the cell for the row} -1440 640 0 0 0.2 0.2 {}
N -1380 -300 -1300 -300 {lab=Q}
N -1300 -240 -1300 -200 {lab=QI}
N -1300 -300 -1300 -330 {lab=Q}
N -1300 -330 -1060 -330 {lab=Q}
N -1060 -330 -1060 -310 {lab=Q}
N -1060 -250 -1060 -230 {lab=VB}
N -1060 -230 -940 -230 {lab=VB}
N -940 -260 -940 -200 {lab=VB}
N -940 -140 -940 -120 {lab=KB}
N -940 -350 -940 -320 {lab=DB}
N -720 -430 -720 -360 {lab=B01}
N -320 -430 -320 -360 {lab=B1L}
N -280 -430 -280 -360 {lab=B02}
N -700 -240 -700 -220 {lab=K05}
N -300 -240 -300 -220 {lab=K15}
N 100 -240 100 -220 {lab=K25}
N 500 -430 500 -400 {lab=MID}
N 500 -340 500 -310 {lab=MC}
N 720 -430 720 -400 {lab=O0}
N 660 -400 780 -400 {lab=O0}
N 660 -400 660 -370 {lab=O0}
N 780 -400 780 -370 {lab=O0}
N 920 -430 920 -370 {lab=O0N}
N 660 -310 660 -300 {lab=B0L}
N 780 -310 780 -300 {lab=B0L}
N 920 -310 920 -300 {lab=B0L}
N 660 -300 920 -300 {lab=B0L}
N 800 -300 800 -280 {lab=B0L}
N 1140 -430 1140 -370 {lab=O1}
N 1300 -430 1300 -370 {lab=O1N}
N 1140 -310 1300 -310 {lab=G1}
N 1220 -310 1220 -280 {lab=G1}
N 1540 -400 1640 -400 {lab=B1}
N 1540 -250 1640 -250 {lab=B0}
N -1120 250 -1120 200 {lab=IREF}
N -1120 200 -1080 200 {lab=IREF}
N -1080 200 -1080 220 {lab=IREF}
N -1380 200 -1120 200 {lab=IREF}
N -1080 200 -1000 200 {lab=IREF}
N -1000 200 -1000 250 {lab=IREF}
N -1000 250 -980 250 {lab=IREF}
N -940 280 -940 320 {lab=VT}
N -840 280 -840 320 {lab=VT}
N -940 320 -840 320 {lab=VT}
N -890 320 -890 340 {lab=VT}
N -840 220 -840 190 {lab=VBX}
N -840 190 -700 190 {lab=VBX}
N -700 190 -700 160 {lab=VBX}
N -700 100 -700 70 {lab=VO}
N -700 85 -640 85 {lab=VO}
N -560 450 -560 480 {lab=VZ}
N -600 100 -600 130 {lab=VHC}
N -340 130 -340 160 {lab=VYQ}
N -340 220 -340 250 {lab=VYR}
N -340 310 -340 340 {lab=VX}
N -340 400 -340 420 {lab=KY}
N -340 145 -220 145 {lab=VYQ}
N -220 145 -220 160 {lab=VYQ}
N -340 235 -140 235 {lab=VYR}
N -140 235 -140 250 {lab=VYR}
N -340 325 -60 325 {lab=VX}
N -60 325 -60 340 {lab=VX}
C {iopin.sym} -1440 -840 0 1 {name=p1 lab=VCC}
C {iopin.sym} -1440 -810 0 1 {name=p2 lab=VEE}
C {ipin.sym} -1380 -300 0 0 {name=p3 lab=Q}
C {opin.sym} 1640 -400 0 0 {name=p4 lab=B1}
C {opin.sym} 1640 -250 0 0 {name=p5 lab=B0}
C {ipin.sym} -1380 200 0 0 {name=p6 lab=IREF}
C {iopin.sym} -1440 -780 0 1 {name=p7 lab=VR05}
C {iopin.sym} -1440 -750 0 1 {name=p8 lab=VR15}
C {iopin.sym} -1440 -720 0 1 {name=p9 lab=VR25}
C {iopin.sym} -1440 680 0 1 {name=p10 lab=IREF0}
C {iopin.sym} -1440 710 0 1 {name=p11 lab=IREF1}
C {iopin.sym} -1440 740 0 1 {name=p12 lab=IREF2}
C {iopin.sym} -1440 770 0 1 {name=p13 lab=IREF3}
C {iopin.sym} -1320 680 0 1 {name=p14 lab=IREF4}
C {iopin.sym} -1320 710 0 1 {name=p15 lab=IREF5}
C {iopin.sym} -1320 740 0 1 {name=p16 lab=IREF6}
C {iopin.sym} -1320 770 0 1 {name=p17 lab=IREF7}
C {iopin.sym} -1200 680 0 1 {name=p18 lab=IREF8}
C {iopin.sym} -1200 710 0 1 {name=p19 lab=IREF9}
C {iopin.sym} -1200 740 0 1 {name=p20 lab=IREF10}
C {iopin.sym} -1200 770 0 1 {name=p21 lab=IREF11}
C {iopin.sym} -1080 680 0 1 {name=p22 lab=IREF12}
C {iopin.sym} -1080 710 0 1 {name=p23 lab=IREF13}
C {iopin.sym} -1080 740 0 1 {name=p24 lab=IREF14}
C {iopin.sym} -1080 770 0 1 {name=p25 lab=IREF15}
C {sg13g2_pr/npn13G2.sym} -1100 250 0 0 {name=QIN model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1080 310 0 0 {name=RIN w=1e-6 l=6.72e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/npn13G2.sym} -960 250 0 0 {name=QVA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -820 250 0 1 {name=QVB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -890 370 0 0 {name=RVT w=1e-6 l=6.97e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} -700 40 0 0 {name=RVO w=0.5e-6 l=9.04e-6 model=rppd body=VEE spiceprefix=X b=11 m=1}
C {sg13g2_pr/rppd.sym} -700 130 0 0 {name=RVX w=0.5e-6 l=9.12e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/rppd.sym} -600 70 0 0 {name=RVH w=0.5e-6 l=7.48e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} -600 160 0 0 {name=RVG w=0.5e-6 l=9.12e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/npn13G2.sym} -620 270 0 1 {name=QVH model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -520 330 0 0 {name=RVP w=0.5e-6 l=9.12e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/cap_cmim.sym} -440 330 0 0 {name=CVCS model=cap_cmim w=30e-6 l=22e-6 spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} -560 420 0 0 {name=RZ w=0.5e-6 l=2.68e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -560 510 0 0 {name=CCOMP model=cap_cmim w=12e-6 l=16.7e-6 spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} -340 100 0 0 {name=RYQ w=1e-6 l=7.47e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -340 190 0 0 {name=RYR w=1e-6 l=3.6e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -340 280 0 0 {name=RYX w=1e-6 l=8.17e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/rppd.sym} -340 370 0 0 {name=RYK w=1e-6 l=7.2e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {parts/usrc.sym} -340 460 0 0 {name=XSY nx=4 rl=7.47e-6 rb=0 rw=1e-6}
C {sg13g2_pr/cap_cmim.sym} -220 190 2 0 {name=CVYQ model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} -140 280 2 0 {name=CVYR model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} -60 370 2 0 {name=CVX model=cap_cmim w=7e-6 l=7e-6 spiceprefix=X m=1}
C {sg13g2_pr/npn13G2.sym} -960 -380 0 0 {name=QDB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -940 -290 0 0 {name=RDB w=1e-6 l=9.6e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -940 -170 0 0 {name=RDK w=1e-6 l=9.14e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {parts/usrc.sym} -940 -80 0 0 {name=XSB nx=4 rl=7.47e-6 rb=0 rw=1e-6}
C {sg13g2_pr/rppd.sym} -1060 -280 0 0 {name=RQB w=0.5e-6 l=9.05e-6 model=rppd body=VEE spiceprefix=X b=9 m=1}
C {sg13g2_pr/rppd.sym} -1300 -270 0 0 {name=RQI w=2e-6 l=0.89e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1180 -40 0 0 {name=CD05 model=cap_cmim w=22e-6 l=22e-6 spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} -1100 -40 0 0 {name=CD15 model=cap_cmim w=22e-6 l=22e-6 spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} -1020 -40 0 0 {name=CD25 model=cap_cmim w=22e-6 l=22e-6 spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} -920 20 0 0 {name=RCM w=8e-6 l=0.96e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {parts/comparator.sym} -700 0 0 0 {name=X05 rtl=5.62e-6 rtb=1}
C {parts/comparator.sym} -300 0 0 0 {name=X15 rtl=5.03e-6 rtb=1}
C {parts/comparator.sym} 100 0 0 0 {name=X25 rtl=10.18e-6 rtb=0}
C {sg13g2_pr/rppd.sym} -720 -460 0 0 {name=RLB01 w=1e-6 l=2.15e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -280 -460 0 0 {name=RLB02 w=1e-6 l=2.15e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -320 -460 0 0 {name=RLB1L w=1e-6 l=2.15e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {parts/pair.sym} -700 -300 0 0 {name=XU05 nx=1 nk=1}
C {parts/usrc.sym} -700 -180 0 0 {name=XS05 nx=16 rl=1.66e-6 rb=0 rw=1e-6}
C {parts/pair.sym} -300 -300 0 0 {name=XU15 nx=1 nk=1}
C {parts/usrc.sym} -300 -180 0 0 {name=XS15 nx=16 rl=1.66e-6 rb=0 rw=1e-6}
C {parts/pair.sym} 100 -300 0 0 {name=XU25 nx=1 nk=1}
C {parts/usrc.sym} 100 -180 0 0 {name=XS25 nx=16 rl=1.66e-6 rb=0 rw=1e-6}
C {sg13g2_pr/rppd.sym} 500 -460 0 0 {name=RLMID w=1e-6 l=2.15e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 -370 0 0 {name=RCMID w=1e-6 l=8.26e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/npn13G2.sym} 480 -280 0 0 {name=QHM model=npn13G2 spiceprefix=X Nx=1}
C {parts/usrc.sym} 500 -210 0 0 {name=XSM nx=6 rl=4.89e-6 rb=0 rw=1e-6}
C {sg13g2_pr/rppd.sym} 720 -460 0 0 {name=RO0 w=1e-6 l=2.01e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 920 -460 0 0 {name=RO0N w=1e-6 l=2.01e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 640 -340 0 0 {name=QF01 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 760 -340 0 0 {name=QF02 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 940 -340 0 1 {name=QR0 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 780 -250 0 0 {name=QH0 model=npn13G2 spiceprefix=X Nx=1}
C {parts/usrc.sym} 800 -180 0 0 {name=XSG0 nx=16 rl=1.66e-6 rb=0 rw=1e-6}
C {sg13g2_pr/rppd.sym} 1140 -460 0 0 {name=RO1 w=1e-6 l=2.01e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 -460 0 0 {name=RO1N w=1e-6 l=2.01e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1120 -340 0 0 {name=QF1L model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1320 -340 0 1 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1200 -250 0 0 {name=QH1 model=npn13G2 spiceprefix=X Nx=1}
C {parts/usrc.sym} 1220 -180 0 0 {name=XSG1 nx=16 rl=1.66e-6 rb=0 rw=1e-6}
C {parts/follower.sym} 1500 -400 0 0 {name=XO1 nx=1 rl=7.55e-6 rb=1 rw=1e-6}
C {parts/follower.sym} 1500 -250 0 0 {name=XO0 nx=1 rl=7.55e-6 rb=1 rw=1e-6}
C {sg13g2_pr/ptap1.sym} -1380 -500 0 0 {name=RTAP model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} -1440 -840 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -1440 -810 0 0 {name=l2 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1440 -780 0 0 {name=l3 sig_type=std_logic lab=VR05}
C {lab_pin.sym} -1440 -750 0 0 {name=l4 sig_type=std_logic lab=VR15}
C {lab_pin.sym} -1440 -720 0 0 {name=l5 sig_type=std_logic lab=VR25}
C {lab_pin.sym} -1380 -530 0 1 {name=l6 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1380 -470 0 1 {name=l7 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -1300 -220 0 0 {name=l8 sig_type=std_logic lab=QI}
C {lab_pin.sym} -1300 -200 0 1 {name=l9 sig_type=std_logic lab=QI}
C {lab_pin.sym} -980 -380 0 0 {name=l10 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -940 -410 0 1 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -940 -380 0 1 {name=l12 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -940 -335 0 0 {name=l13 sig_type=std_logic lab=DB}
C {lab_wire.sym} -1000 -230 0 0 {name=l14 sig_type=std_logic lab=VB}
C {lab_wire.sym} -940 -130 0 0 {name=l15 sig_type=std_logic lab=KB}
C {lab_pin.sym} -980 -80 0 0 {name=l16 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -940 -40 0 1 {name=l17 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1180 -70 0 1 {name=l18 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -1180 -10 0 1 {name=l19 sig_type=std_logic lab=VR05}
C {lab_pin.sym} -1100 -70 0 1 {name=l20 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -1100 -10 0 1 {name=l21 sig_type=std_logic lab=VR15}
C {lab_pin.sym} -1020 -70 0 1 {name=l22 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -1020 -10 0 1 {name=l23 sig_type=std_logic lab=VR25}
C {lab_pin.sym} -920 -10 0 1 {name=l24 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -920 50 0 1 {name=l25 sig_type=std_logic lab=CM}
C {lab_pin.sym} -760 -20 0 0 {name=l30 sig_type=std_logic lab=QI}
C {lab_pin.sym} -760 20 0 0 {name=l31 sig_type=std_logic lab=VYQ}
C {lab_pin.sym} -640 -20 0 1 {name=l32 sig_type=std_logic lab=VR05}
C {lab_pin.sym} -640 20 0 1 {name=l33 sig_type=std_logic lab=VYR}
C {lab_pin.sym} -730 -60 0 0 {name=l34 sig_type=std_logic lab=PA05}
C {lab_pin.sym} -700 -60 0 1 {name=l35 sig_type=std_logic lab=CM}
C {lab_pin.sym} -670 -60 0 1 {name=l36 sig_type=std_logic lab=PB05}
C {lab_pin.sym} -700 60 0 1 {name=l37 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -360 -20 0 0 {name=l40 sig_type=std_logic lab=QI}
C {lab_pin.sym} -360 20 0 0 {name=l41 sig_type=std_logic lab=VYQ}
C {lab_pin.sym} -240 -20 0 1 {name=l42 sig_type=std_logic lab=VR15}
C {lab_pin.sym} -240 20 0 1 {name=l43 sig_type=std_logic lab=VYR}
C {lab_pin.sym} -330 -60 0 0 {name=l44 sig_type=std_logic lab=PA15}
C {lab_pin.sym} -300 -60 0 1 {name=l45 sig_type=std_logic lab=CM}
C {lab_pin.sym} -270 -60 0 1 {name=l46 sig_type=std_logic lab=PB15}
C {lab_pin.sym} -300 60 0 1 {name=l47 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 40 -20 0 0 {name=l50 sig_type=std_logic lab=QI}
C {lab_pin.sym} 40 20 0 0 {name=l51 sig_type=std_logic lab=VYQ}
C {lab_pin.sym} 160 -20 0 1 {name=l52 sig_type=std_logic lab=VR25}
C {lab_pin.sym} 160 20 0 1 {name=l53 sig_type=std_logic lab=VYR}
C {lab_pin.sym} 70 -60 0 0 {name=l54 sig_type=std_logic lab=PA25}
C {lab_pin.sym} 100 -60 0 1 {name=l55 sig_type=std_logic lab=CM}
C {lab_pin.sym} 130 -60 0 1 {name=l56 sig_type=std_logic lab=PB25}
C {lab_pin.sym} 100 60 0 1 {name=l57 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -720 -490 0 1 {name=l60 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -720 -400 0 0 {name=l61 sig_type=std_logic lab=B01}
C {lab_pin.sym} -680 -360 0 1 {name=l62 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -760 -320 0 0 {name=l63 sig_type=std_logic lab=PA05}
C {lab_pin.sym} -640 -320 0 1 {name=l64 sig_type=std_logic lab=PB05}
C {lab_pin.sym} -760 -280 0 0 {name=l65 sig_type=std_logic lab=VX}
C {lab_pin.sym} -680 -240 0 1 {name=l66 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -700 -230 0 0 {name=l67 sig_type=std_logic lab=K05}
C {lab_pin.sym} -740 -180 0 0 {name=l68 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -700 -140 0 1 {name=l69 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -320 -490 0 1 {name=l70 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -280 -490 0 1 {name=l71 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -320 -400 0 0 {name=l72 sig_type=std_logic lab=B1L}
C {lab_wire.sym} -280 -400 0 0 {name=l73 sig_type=std_logic lab=B02}
C {lab_pin.sym} -360 -320 0 0 {name=l74 sig_type=std_logic lab=PA15}
C {lab_pin.sym} -240 -320 0 1 {name=l75 sig_type=std_logic lab=PB15}
C {lab_pin.sym} -360 -280 0 0 {name=l76 sig_type=std_logic lab=VX}
C {lab_pin.sym} -280 -240 0 1 {name=l77 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -300 -230 0 0 {name=l78 sig_type=std_logic lab=K15}
C {lab_pin.sym} -340 -180 0 0 {name=l79 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -300 -140 0 1 {name=l80 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 80 -360 0 0 {name=l81 sig_type=std_logic lab=B02}
C {lab_pin.sym} 120 -360 0 1 {name=l82 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 40 -320 0 0 {name=l83 sig_type=std_logic lab=PA25}
C {lab_pin.sym} 160 -320 0 1 {name=l84 sig_type=std_logic lab=PB25}
C {lab_pin.sym} 40 -280 0 0 {name=l85 sig_type=std_logic lab=VX}
C {lab_pin.sym} 120 -240 0 1 {name=l86 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 100 -230 0 0 {name=l87 sig_type=std_logic lab=K25}
C {lab_pin.sym} 60 -180 0 0 {name=l88 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 100 -140 0 1 {name=l89 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 500 -490 0 1 {name=l90 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 500 -415 0 0 {name=l91 sig_type=std_logic lab=MID}
C {lab_wire.sym} 500 -325 0 0 {name=l92 sig_type=std_logic lab=MC}
C {lab_pin.sym} 460 -280 0 0 {name=l93 sig_type=std_logic lab=VX}
C {lab_pin.sym} 500 -280 0 1 {name=l94 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 500 -250 0 1 {name=l95 sig_type=std_logic lab=KM}
C {lab_pin.sym} 460 -210 0 0 {name=l96 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 500 -170 0 1 {name=l97 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 720 -490 0 1 {name=l100 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 920 -490 0 1 {name=l101 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 690 -400 0 0 {name=l102 sig_type=std_logic lab=O0}
C {lab_wire.sym} 920 -400 0 0 {name=l103 sig_type=std_logic lab=O0N}
C {lab_pin.sym} 620 -340 0 0 {name=l104 sig_type=std_logic lab=B01}
C {lab_pin.sym} 740 -340 0 0 {name=l105 sig_type=std_logic lab=B02}
C {lab_pin.sym} 960 -340 0 1 {name=l106 sig_type=std_logic lab=MID}
C {lab_pin.sym} 660 -340 0 1 {name=l107 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 780 -340 0 1 {name=l108 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 920 -340 0 0 {name=l109 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 860 -300 0 0 {name=l110 sig_type=std_logic lab=B0L}
C {lab_pin.sym} 760 -250 0 0 {name=l111 sig_type=std_logic lab=VX}
C {lab_pin.sym} 800 -250 0 1 {name=l112 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 800 -220 0 1 {name=l113 sig_type=std_logic lab=K0}
C {lab_pin.sym} 760 -180 0 0 {name=l114 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 800 -140 0 1 {name=l115 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1140 -490 0 1 {name=l120 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1300 -490 0 1 {name=l121 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 1140 -400 0 0 {name=l122 sig_type=std_logic lab=O1}
C {lab_wire.sym} 1300 -400 0 0 {name=l123 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 1100 -340 0 0 {name=l124 sig_type=std_logic lab=B1L}
C {lab_pin.sym} 1340 -340 0 1 {name=l125 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1140 -340 0 1 {name=l126 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1300 -340 0 0 {name=l127 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 1180 -310 0 0 {name=l128 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1180 -250 0 0 {name=l129 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1220 -250 0 1 {name=l130 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1220 -220 0 1 {name=l131 sig_type=std_logic lab=K1}
C {lab_pin.sym} 1180 -180 0 0 {name=l132 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 1220 -140 0 1 {name=l133 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1500 -440 0 1 {name=l140 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1460 -400 0 0 {name=l141 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1500 -360 0 1 {name=l142 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1500 -290 0 1 {name=l143 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1460 -250 0 0 {name=l144 sig_type=std_logic lab=O0}
C {lab_pin.sym} 1500 -210 0 1 {name=l145 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1080 250 0 1 {name=l150 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1080 280 0 1 {name=l151 sig_type=std_logic lab=EIN}
C {lab_pin.sym} -1080 340 0 1 {name=l152 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -940 220 0 0 {name=l153 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -940 250 0 1 {name=l154 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -840 250 0 0 {name=l155 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -800 250 0 1 {name=l156 sig_type=std_logic lab=VCS}
C {lab_wire.sym} -915 320 0 0 {name=l157 sig_type=std_logic lab=VT}
C {lab_pin.sym} -890 400 0 1 {name=l158 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -770 190 0 0 {name=l159 sig_type=std_logic lab=VBX}
C {lab_pin.sym} -700 10 0 1 {name=l160 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -640 85 0 1 {name=l161 sig_type=std_logic lab=VO}
C {lab_pin.sym} -600 40 0 1 {name=l162 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -600 115 0 0 {name=l163 sig_type=std_logic lab=VHC}
C {lab_pin.sym} -600 190 0 1 {name=l164 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -640 240 0 0 {name=l165 sig_type=std_logic lab=VHC}
C {lab_pin.sym} -600 270 0 1 {name=l166 sig_type=std_logic lab=VO}
C {lab_pin.sym} -640 270 0 0 {name=l167 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -640 300 0 0 {name=l168 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -520 300 0 1 {name=l169 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -520 360 0 1 {name=l170 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -440 300 0 1 {name=l171 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -440 360 0 1 {name=l172 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -340 70 0 1 {name=l173 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -280 145 0 0 {name=l174 sig_type=std_logic lab=VYQ}
C {lab_wire.sym} -240 235 0 0 {name=l175 sig_type=std_logic lab=VYR}
C {lab_wire.sym} -200 325 0 0 {name=l176 sig_type=std_logic lab=VX}
C {lab_wire.sym} -340 410 0 0 {name=l177 sig_type=std_logic lab=KY}
C {lab_pin.sym} -380 460 0 0 {name=l178 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -340 500 0 1 {name=l179 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -220 220 0 1 {name=l180 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -140 310 0 1 {name=l181 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -60 400 0 1 {name=l182 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -560 390 0 1 {name=l183 sig_type=std_logic lab=VO}
C {lab_wire.sym} -560 465 0 0 {name=l184 sig_type=std_logic lab=VZ}
C {lab_pin.sym} -560 540 0 1 {name=l185 sig_type=std_logic lab=VEE}
