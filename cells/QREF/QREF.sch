v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {QREF: the group's reference currents and the references VR05, VR15 and VR25} -1440 -900 0 0 0.5 0.5 {}
T {Bandgap and VX} -1440 -760 0 0 0.4 0.4 {}
T {Replica loads at 0.5, 1.5 and 2.5 unit currents} -640 -760 0 0 0.4 0.4 {}
T {Reference buffers and followers} 120 -800 0 0 0.4 0.4 {}
T {Reference currents IREF0 to IREF15 and the bias diode} -1440 260 0 0 0.4 0.4 {}
T {The replica load carries 0.5, 1.5 and 2.5 unit currents from sources at the encoder's density,
so N05, N15 and N25 track VBE, the resistor process and the current with the encoder's levels.} -640 -720 0 0 0.15 0.15 {}
T {Each reference follows its replica level P through a two-stage amplifier with feedback,
so base current from sixteen cells moves it by under 5 mV, and is decoupled to VCC with CD.} 120 -760 0 0 0.15 0.15 {}
T {Every line runs through VX over the same resistor, so the sixteen currents match.} -1440 220 0 0 0.15 0.15 {}
N -1300 -590 -1300 -560 {lab=VBG}
N -1380 -560 -1080 -560 {lab=VBG}
N -1380 -560 -1380 -530 {lab=VBG}
N -1240 -560 -1240 -530 {lab=VBG}
N -1380 -470 -1380 -430 {lab=BGB}
N -1420 -400 -1420 -450 {lab=BGB}
N -1420 -450 -1380 -450 {lab=BGB}
N -1240 -470 -1240 -430 {lab=BGC}
N -1240 -450 -1160 -450 {lab=BGC}
N -1160 -450 -1160 -430 {lab=BGC}
N -1160 -430 -1120 -430 {lab=BGC}
N -1080 -460 -1080 -560 {lab=VBG}
N -960 -590 -960 -570 {lab=SXB}
N -1000 -540 -1000 -580 {lab=SXB}
N -1000 -580 -960 -580 {lab=SXB}
N -960 -510 -960 -470 {lab=SXC}
N -820 -590 -820 -570 {lab=QXC}
N -820 -510 -820 -480 {lab=VX}
N -1300 340 0 340 {lab=VX}
N -1300 340 -1300 370 {lab=VX}
N -1220 340 -1220 370 {lab=VX}
N -1140 340 -1140 370 {lab=VX}
N -1060 340 -1060 370 {lab=VX}
N -980 340 -980 370 {lab=VX}
N -900 340 -900 370 {lab=VX}
N -820 340 -820 370 {lab=VX}
N -740 340 -740 370 {lab=VX}
N -660 340 -660 370 {lab=VX}
N -580 340 -580 370 {lab=VX}
N -500 340 -500 370 {lab=VX}
N -420 340 -420 370 {lab=VX}
N -340 340 -340 370 {lab=VX}
N -260 340 -260 370 {lab=VX}
N -180 340 -180 370 {lab=VX}
N -100 340 -100 370 {lab=VX}
N 0 340 0 370 {lab=VX}
N -1300 430 -1300 470 {lab=IREF0}
N -1220 430 -1220 470 {lab=IREF1}
N -1140 430 -1140 470 {lab=IREF2}
N -1060 430 -1060 470 {lab=IREF3}
N -980 430 -980 470 {lab=IREF4}
N -900 430 -900 470 {lab=IREF5}
N -820 430 -820 470 {lab=IREF6}
N -740 430 -740 470 {lab=IREF7}
N -660 430 -660 470 {lab=IREF8}
N -580 430 -580 470 {lab=IREF9}
N -500 430 -500 470 {lab=IREF10}
N -420 430 -420 470 {lab=IREF11}
N -340 430 -340 470 {lab=IREF12}
N -260 430 -260 470 {lab=IREF13}
N -180 430 -180 470 {lab=IREF14}
N -100 430 -100 470 {lab=IREF15}
N 0 430 0 450 {lab=VCS}
N 0 450 220 450 {lab=VCS}
N 100 450 100 470 {lab=VCS}
N 220 450 220 470 {lab=VCS}
N 60 500 60 450 {lab=VCS}
N 180 500 180 450 {lab=VCS}
N 100 530 220 530 {lab=BE}
N 160 530 160 560 {lab=BE}
N -560 -590 -560 -560 {lab=N05}
N -560 -500 -560 -470 {lab=KC05}
N -560 -410 -560 -380 {lab=KE05}
N -400 -590 -400 -560 {lab=N15}
N -400 -500 -400 -470 {lab=KC15}
N -400 -410 -400 -380 {lab=KE15}
N -240 -590 -240 -560 {lab=N25}
N -240 -500 -240 -470 {lab=VCB}
N -280 -440 -280 -485 {lab=VCB}
N -280 -485 -240 -485 {lab=VCB}
N -240 -410 -240 -380 {lab=KE25}
N -240 -395 -40 -395 {lab=KE25}
N -140 -395 -140 -380 {lab=KE25}
N -40 -395 -40 -380 {lab=KE25}
N -240 -320 -140 -320 {lab=UE25}
N -140 -320 -40 -320 {lab=UE25}
N 200 -650 200 -640 {lab=RC05}
N 240 -600 300 -600 {lab=P05}
N 300 -600 300 -580 {lab=P05}
N 300 -580 440 -580 {lab=P05}
N 560 -600 660 -600 {lab=G05}
N 700 -650 700 -640 {lab=OC05}
N 740 -600 840 -600 {lab=VR05}
N 840 -600 900 -600 {lab=VR05}
N 200 -310 200 -300 {lab=RC15}
N 240 -260 300 -260 {lab=P15}
N 300 -260 300 -240 {lab=P15}
N 300 -240 440 -240 {lab=P15}
N 560 -260 660 -260 {lab=G15}
N 700 -310 700 -300 {lab=OC15}
N 740 -260 840 -260 {lab=VR15}
N 840 -260 900 -260 {lab=VR15}
N 200 30 200 40 {lab=RC25}
N 240 80 300 80 {lab=P25}
N 300 80 300 100 {lab=P25}
N 300 100 440 100 {lab=P25}
N 560 80 660 80 {lab=G25}
N 700 30 700 40 {lab=OC25}
N 740 80 840 80 {lab=VR25}
N 840 80 900 80 {lab=VR25}
C {iopin.sym} -1440 -840 0 1 {name=p1 lab=VCC}
C {iopin.sym} -1440 -810 0 1 {name=p2 lab=VEE}
C {opin.sym} 900 -600 0 0 {name=p3 lab=VR05}
C {opin.sym} 900 -260 0 0 {name=p4 lab=VR15}
C {opin.sym} 900 80 0 0 {name=p5 lab=VR25}
C {opin.sym} -1300 470 1 0 {name=p6 lab=IREF0}
C {opin.sym} -1220 470 1 0 {name=p7 lab=IREF1}
C {opin.sym} -1140 470 1 0 {name=p8 lab=IREF2}
C {opin.sym} -1060 470 1 0 {name=p9 lab=IREF3}
C {opin.sym} -980 470 1 0 {name=p10 lab=IREF4}
C {opin.sym} -900 470 1 0 {name=p11 lab=IREF5}
C {opin.sym} -820 470 1 0 {name=p12 lab=IREF6}
C {opin.sym} -740 470 1 0 {name=p13 lab=IREF7}
C {opin.sym} -660 470 1 0 {name=p14 lab=IREF8}
C {opin.sym} -580 470 1 0 {name=p15 lab=IREF9}
C {opin.sym} -500 470 1 0 {name=p16 lab=IREF10}
C {opin.sym} -420 470 1 0 {name=p17 lab=IREF11}
C {opin.sym} -340 470 1 0 {name=p18 lab=IREF12}
C {opin.sym} -260 470 1 0 {name=p19 lab=IREF13}
C {opin.sym} -180 470 1 0 {name=p20 lab=IREF14}
C {opin.sym} -100 470 1 0 {name=p21 lab=IREF15}
C {sg13g2_pr/rppd.sym} -1380 -500 0 0 {name=RBG1 w=0.5e-6 l=8.48e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/npn13G2.sym} -1400 -400 0 0 {name=QBG1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1240 -500 0 0 {name=RBG2 w=0.5e-6 l=7.95e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/npn13G2.sym} -1260 -400 0 0 {name=QBG2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} -1240 -340 0 0 {name=RBG3 w=1e-6 l=8.01e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -1100 -430 0 0 {name=QBG3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -1300 -620 0 0 {name=RBGF w=0.5e-6 l=8.57e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -960 -620 0 0 {name=RSA w=0.5e-6 l=8.87e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/npn13G2.sym} -980 -540 0 0 {name=QSD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -980 -440 0 0 {name=QSA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -820 -620 0 0 {name=RQXC w=1e-6 l=1.66e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -840 -540 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} -1300 400 0 0 {name=RS0 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -1220 400 0 0 {name=RS1 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -1140 400 0 0 {name=RS2 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -1060 400 0 0 {name=RS3 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -980 400 0 0 {name=RS4 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -900 400 0 0 {name=RS5 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -820 400 0 0 {name=RS6 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -740 400 0 0 {name=RS7 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -660 400 0 0 {name=RS8 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -580 400 0 0 {name=RS9 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -500 400 0 0 {name=RS10 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -420 400 0 0 {name=RS11 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -340 400 0 0 {name=RS12 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -260 400 0 0 {name=RS13 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -180 400 0 0 {name=RS14 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} -100 400 0 0 {name=RS15 w=0.5e-6 l=9.21e-6 model=rppd body=VEE spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RSB w=0.5e-6 l=9.38e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/npn13G2.sym} 80 500 0 0 {name=QBA model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=QBB model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 160 590 0 0 {name=RB w=1e-6 l=7.47e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -560 -620 0 0 {name=RL05 w=1e-6 l=6.97e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} -560 -530 0 0 {name=RCC05 w=0.5e-6 l=8.43e-6 model=rppd body=VEE spiceprefix=X b=5 m=1}
C {sg13g2_pr/npn13G2.sym} -580 -440 0 0 {name=QK05 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -580 -350 0 0 {name=QU05 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -560 -290 0 0 {name=RU05 w=1e-6 l=6.72e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/rppd.sym} -400 -620 0 0 {name=RL15 w=1e-6 l=6.97e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} -400 -530 0 0 {name=RCC15 w=0.5e-6 l=5.99e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/npn13G2.sym} -420 -440 0 0 {name=QK15 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -420 -350 0 0 {name=QU15 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} -400 -290 0 0 {name=RU15 w=1e-6 l=10.05e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -240 -620 0 0 {name=RL25 w=1e-6 l=6.97e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} -240 -530 0 0 {name=RY w=1e-6 l=5.56e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/npn13G2.sym} -260 -440 0 0 {name=QK25 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -260 -350 0 0 {name=QU25A model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} -160 -350 0 0 {name=QU25B model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} -60 -350 0 0 {name=QU25C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -140 -290 0 0 {name=RU25 w=1e-6 l=5.92e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -680 0 0 {name=RQRC05 w=1e-6 l=1.28e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {parts/follower.sym} 200 -600 0 0 {name=XR05 nx=1 rl=7.55e-6 rb=1 rw=1e-6}
C {parts/refbuf.sym} 500 -600 0 0 {name=X05 rasl=7.48e-6 rasb=1 real=1.19e-6 rcgl=5.95e-6 rcgb=3}
C {sg13g2_pr/rppd.sym} 480 -510 0 0 {name=RTA05 w=0.5e-6 l=7.85e-6 model=rppd body=VEE spiceprefix=X b=3 m=1}
C {sg13g2_pr/npn13G2.sym} 460 -450 0 0 {name=QTA05 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 480 -390 0 0 {name=RTE05 w=0.5e-6 l=7.28e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} 700 -680 0 0 {name=RQOC05 w=1e-6 l=0.89e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {parts/follower.sym} 700 -600 0 0 {name=XO05 nx=1 rl=10.09e-6 rb=3 rw=0.5e-6}
C {sg13g2_pr/cap_cmim.sym} 840 -570 2 0 {name=CD05 model=cap_cmim w=22e-6 l=26e-6 spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 200 -340 0 0 {name=RQRC15 w=1e-6 l=1.28e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {parts/follower.sym} 200 -260 0 0 {name=XR15 nx=1 rl=7.55e-6 rb=1 rw=1e-6}
C {parts/refbuf.sym} 500 -260 0 0 {name=X15 rasl=8.92e-6 rasb=3 real=2.65e-6 rcgl=8.76e-6 rcgb=5}
C {sg13g2_pr/rppd.sym} 480 -170 0 0 {name=RTA15 w=0.5e-6 l=8.45e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/npn13G2.sym} 460 -110 0 0 {name=QTA15 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 480 -50 0 0 {name=RTE15 w=0.5e-6 l=7.28e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} 700 -340 0 0 {name=RQOC15 w=1e-6 l=0.89e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {parts/follower.sym} 700 -260 0 0 {name=XO15 nx=1 rl=10.09e-6 rb=3 rw=0.5e-6}
C {sg13g2_pr/cap_cmim.sym} 840 -230 2 0 {name=CD15 model=cap_cmim w=22e-6 l=26e-6 spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RQRC25 w=1e-6 l=1.28e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {parts/follower.sym} 200 80 0 0 {name=XR25 nx=1 rl=7.55e-6 rb=1 rw=1e-6}
C {parts/refbuf.sym} 500 80 0 0 {name=X25 rasl=8.92e-6 rasb=3 real=8.1e-6 rcgl=10.28e-6 rcgb=7}
C {sg13g2_pr/npn13G2.sym} 460 170 0 0 {name=QTA25 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 480 230 0 0 {name=RTE25 w=0.5e-6 l=7.28e-6 model=rppd body=VEE spiceprefix=X b=1 m=1}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RQOC25 w=1e-6 l=0.89e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {parts/follower.sym} 700 80 0 0 {name=XO25 nx=1 rl=10.09e-6 rb=3 rw=0.5e-6}
C {sg13g2_pr/cap_cmim.sym} 840 110 2 0 {name=CD25 model=cap_cmim w=22e-6 l=26e-6 spiceprefix=X m=1}
C {sg13g2_pr/ptap1.sym} -1400 -100 0 0 {name=RSUB model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} -1440 -840 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -1440 -810 0 0 {name=l2 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1300 -650 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -1160 -560 0 0 {name=l4 sig_type=std_logic lab=VBG}
C {lab_wire.sym} -1380 -450 0 0 {name=l5 sig_type=std_logic lab=BGB}
C {lab_pin.sym} -1380 -400 0 1 {name=l6 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1380 -370 0 1 {name=l7 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -1200 -450 0 0 {name=l8 sig_type=std_logic lab=BGC}
C {lab_pin.sym} -1280 -400 0 0 {name=l9 sig_type=std_logic lab=BGB}
C {lab_pin.sym} -1240 -400 0 1 {name=l10 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1240 -370 0 1 {name=l11 sig_type=std_logic lab=BGE}
C {lab_pin.sym} -1240 -310 0 1 {name=l12 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1080 -430 0 1 {name=l13 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1080 -400 0 1 {name=l14 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -960 -650 0 1 {name=l15 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -960 -580 0 0 {name=l16 sig_type=std_logic lab=SXB}
C {lab_pin.sym} -960 -540 0 1 {name=l17 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -960 -490 0 0 {name=l18 sig_type=std_logic lab=SXC}
C {lab_pin.sym} -1000 -440 0 0 {name=l19 sig_type=std_logic lab=VX}
C {lab_pin.sym} -960 -440 0 1 {name=l20 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -960 -410 0 1 {name=l21 sig_type=std_logic lab=VBG}
C {lab_pin.sym} -820 -650 0 1 {name=l22 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -820 -580 0 0 {name=l23 sig_type=std_logic lab=QXC}
C {lab_pin.sym} -860 -540 0 0 {name=l24 sig_type=std_logic lab=SXB}
C {lab_pin.sym} -820 -540 0 1 {name=l25 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -820 -480 0 1 {name=l26 sig_type=std_logic lab=VX}
C {lab_wire.sym} -650 340 0 0 {name=l27 sig_type=std_logic lab=VX}
C {lab_wire.sym} 30 450 0 0 {name=l28 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 100 500 0 1 {name=l29 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 220 500 0 1 {name=l30 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 130 530 0 0 {name=l31 sig_type=std_logic lab=BE}
C {lab_pin.sym} 160 620 0 1 {name=l32 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -560 -650 0 1 {name=l40 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -560 -575 0 0 {name=l41 sig_type=std_logic lab=N05}
C {lab_wire.sym} -560 -485 0 0 {name=l42 sig_type=std_logic lab=KC05}
C {lab_pin.sym} -600 -440 0 0 {name=l43 sig_type=std_logic lab=VCB}
C {lab_pin.sym} -560 -440 0 1 {name=l44 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -560 -395 0 0 {name=l45 sig_type=std_logic lab=KE05}
C {lab_pin.sym} -600 -350 0 0 {name=l46 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -560 -350 0 1 {name=l47 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -560 -320 0 1 {name=l48 sig_type=std_logic lab=UE05}
C {lab_pin.sym} -560 -260 0 1 {name=l49 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -400 -650 0 1 {name=l50 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -400 -575 0 0 {name=l51 sig_type=std_logic lab=N15}
C {lab_wire.sym} -400 -485 0 0 {name=l52 sig_type=std_logic lab=KC15}
C {lab_pin.sym} -440 -440 0 0 {name=l53 sig_type=std_logic lab=VCB}
C {lab_pin.sym} -400 -440 0 1 {name=l54 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -400 -395 0 0 {name=l55 sig_type=std_logic lab=KE15}
C {lab_pin.sym} -440 -350 0 0 {name=l56 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -400 -350 0 1 {name=l57 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -400 -320 0 1 {name=l58 sig_type=std_logic lab=UE15}
C {lab_pin.sym} -400 -260 0 1 {name=l59 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -240 -650 0 1 {name=l60 sig_type=std_logic lab=VCC}
C {lab_wire.sym} -240 -575 0 0 {name=l61 sig_type=std_logic lab=N25}
C {lab_wire.sym} -240 -490 0 0 {name=l62 sig_type=std_logic lab=VCB}
C {lab_pin.sym} -240 -440 0 1 {name=l63 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -190 -395 0 0 {name=l64 sig_type=std_logic lab=KE25}
C {lab_pin.sym} -280 -350 0 0 {name=l65 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -180 -350 0 0 {name=l66 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -80 -350 0 0 {name=l67 sig_type=std_logic lab=VCS}
C {lab_pin.sym} -240 -350 0 1 {name=l68 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -140 -350 0 1 {name=l69 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -40 -350 0 1 {name=l70 sig_type=std_logic lab=VEE}
C {lab_wire.sym} -190 -320 0 0 {name=l71 sig_type=std_logic lab=UE25}
C {lab_pin.sym} -140 -260 0 1 {name=l72 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 200 -710 0 1 {name=l80 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 200 -645 0 0 {name=l81 sig_type=std_logic lab=RC05}
C {lab_pin.sym} 160 -600 0 0 {name=l82 sig_type=std_logic lab=N05}
C {lab_pin.sym} 200 -560 0 1 {name=l83 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 270 -600 0 0 {name=l84 sig_type=std_logic lab=P05}
C {lab_pin.sym} 500 -660 0 1 {name=l85 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 440 -620 0 0 {name=l86 sig_type=std_logic lab=VR05}
C {lab_pin.sym} 440 -600 0 0 {name=l87 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 520 -540 0 1 {name=l88 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 480 -540 0 0 {name=l89 sig_type=std_logic lab=T05}
C {lab_pin.sym} 480 -480 0 1 {name=l90 sig_type=std_logic lab=TC05}
C {lab_pin.sym} 440 -450 0 0 {name=l91 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 480 -450 0 1 {name=l92 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 480 -420 0 1 {name=l93 sig_type=std_logic lab=TE05}
C {lab_pin.sym} 480 -360 0 1 {name=l94 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 610 -600 0 0 {name=l95 sig_type=std_logic lab=G05}
C {lab_pin.sym} 700 -710 0 1 {name=l96 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 700 -645 0 0 {name=l97 sig_type=std_logic lab=OC05}
C {lab_pin.sym} 700 -560 0 1 {name=l98 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 840 -540 0 1 {name=l99 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 200 -370 0 1 {name=l100 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 200 -305 0 0 {name=l101 sig_type=std_logic lab=RC15}
C {lab_pin.sym} 160 -260 0 0 {name=l102 sig_type=std_logic lab=N15}
C {lab_pin.sym} 200 -220 0 1 {name=l103 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 270 -260 0 0 {name=l104 sig_type=std_logic lab=P15}
C {lab_pin.sym} 500 -320 0 1 {name=l105 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 440 -280 0 0 {name=l106 sig_type=std_logic lab=VR15}
C {lab_pin.sym} 440 -260 0 0 {name=l107 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 520 -200 0 1 {name=l108 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 480 -200 0 0 {name=l109 sig_type=std_logic lab=T15}
C {lab_pin.sym} 480 -140 0 1 {name=l110 sig_type=std_logic lab=TC15}
C {lab_pin.sym} 440 -110 0 0 {name=l111 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 480 -110 0 1 {name=l112 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 480 -80 0 1 {name=l113 sig_type=std_logic lab=TE15}
C {lab_pin.sym} 480 -20 0 1 {name=l114 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 610 -260 0 0 {name=l115 sig_type=std_logic lab=G15}
C {lab_pin.sym} 700 -370 0 1 {name=l116 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 700 -305 0 0 {name=l117 sig_type=std_logic lab=OC15}
C {lab_pin.sym} 700 -220 0 1 {name=l118 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 840 -200 0 1 {name=l119 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 200 -30 0 1 {name=l120 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 200 35 0 0 {name=l121 sig_type=std_logic lab=RC25}
C {lab_pin.sym} 160 80 0 0 {name=l122 sig_type=std_logic lab=N25}
C {lab_pin.sym} 200 120 0 1 {name=l123 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 270 80 0 0 {name=l124 sig_type=std_logic lab=P25}
C {lab_pin.sym} 500 20 0 1 {name=l125 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 440 60 0 0 {name=l126 sig_type=std_logic lab=VR25}
C {lab_pin.sym} 440 80 0 0 {name=l127 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 520 140 0 1 {name=l128 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 480 140 0 0 {name=l129 sig_type=std_logic lab=T25}
C {lab_pin.sym} 440 170 0 0 {name=l130 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 480 170 0 1 {name=l131 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 480 200 0 1 {name=l132 sig_type=std_logic lab=TE25}
C {lab_pin.sym} 480 260 0 1 {name=l133 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 610 80 0 0 {name=l134 sig_type=std_logic lab=G25}
C {lab_pin.sym} 700 -30 0 1 {name=l135 sig_type=std_logic lab=VCC}
C {lab_wire.sym} 700 35 0 0 {name=l136 sig_type=std_logic lab=OC25}
C {lab_pin.sym} 700 120 0 1 {name=l137 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 840 140 0 1 {name=l138 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -1400 -130 0 1 {name=l139 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -1400 -70 0 1 {name=l140 sig_type=std_logic lab=VEE}
