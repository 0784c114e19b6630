* xschem netlist of cells/QREF/QREF.sch as cells/QREF/schematic.py drew it, kept to check the redrawn schematic against
.subckt QREF VCC VEE VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14
+ IREF15
*.PININFO VCC:B VEE:B VR05:B VR15:B VR25:B IREF0:B IREF1:B IREF2:B IREF3:B IREF4:B IREF5:B IREF6:B IREF7:B IREF8:B IREF9:B
*+ IREF10:B IREF11:B IREF12:B IREF13:B IREF14:B IREF15:B
XRBG1 VBG BGB VEE rppd w=0.5e-6 l=8.48e-6 m=1 b=3
XQBG1 BGB BGB VEE VEE npn13G2 Nx=1
XRBG2 VBG BGC VEE rppd w=0.5e-6 l=7.95e-6 m=1 b=3
XQBG2 BGC BGB BGE VEE npn13G2 Nx=8
XRBG3 BGE VEE VEE rppd w=1e-6 l=8.01e-6 m=1 b=0
XQBG3 VBG BGC VEE VEE npn13G2 Nx=1
XRBGF VCC VBG VEE rppd w=0.5e-6 l=8.57e-6 m=1 b=7
XRSA VCC SXB VEE rppd w=0.5e-6 l=8.87e-6 m=1 b=3
XQSD SXB SXB SXC VEE npn13G2 Nx=1
XQSA SXC VX VBG VEE npn13G2 Nx=1
XRQXC VCC QXC VEE rppd w=1e-6 l=1.66e-6 m=1 b=0
XQX QXC SXB VX VEE npn13G2 Nx=2
XRS0 VX IREF0 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS1 VX IREF1 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS2 VX IREF2 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS3 VX IREF3 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS4 VX IREF4 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS5 VX IREF5 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS6 VX IREF6 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS7 VX IREF7 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS8 VX IREF8 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS9 VX IREF9 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS10 VX IREF10 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS11 VX IREF11 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS12 VX IREF12 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS13 VX IREF13 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS14 VX IREF14 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRS15 VX IREF15 VEE rppd w=0.5e-6 l=9.21e-6 m=1 b=7
XRSB VX VCS VEE rppd w=0.5e-6 l=9.38e-6 m=1 b=1
XQBA VCS VCS BE VEE npn13G2 Nx=2
XQBB VCS VCS BE VEE npn13G2 Nx=2
XRB BE VEE VEE rppd w=1e-6 l=7.47e-6 m=1 b=0
XRL05 VCC N05 VEE rppd w=1e-6 l=6.97e-6 m=1 b=1
XRCC05 N05 KC05 VEE rppd w=0.5e-6 l=8.43e-6 m=1 b=5
XQK05 KC05 VCB KE05 VEE npn13G2 Nx=1
XQU05 KE05 VCS UE05 VEE npn13G2 Nx=1
XRU05 UE05 VEE VEE rppd w=1e-6 l=6.72e-6 m=1 b=3
XRL15 VCC N15 VEE rppd w=1e-6 l=6.97e-6 m=1 b=1
XRCC15 N15 KC15 VEE rppd w=0.5e-6 l=5.99e-6 m=1 b=1
XQK15 KC15 VCB KE15 VEE npn13G2 Nx=1
XQU15 KE15 VCS UE15 VEE npn13G2 Nx=3
XRU15 UE15 VEE VEE rppd w=1e-6 l=10.05e-6 m=1 b=0
XRL25 VCC N25 VEE rppd w=1e-6 l=6.97e-6 m=1 b=1
XRY N25 VCB VEE rppd w=1e-6 l=5.56e-6 m=1 b=3
XQK25 VCB VCB KE25 VEE npn13G2 Nx=1
XQU25A KE25 VCS UE25 VEE npn13G2 Nx=2
XQU25B KE25 VCS UE25 VEE npn13G2 Nx=2
XQU25C KE25 VCS UE25 VEE npn13G2 Nx=1
XRU25 UE25 VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XRQRC05 VCC RC05 VEE rppd w=1e-6 l=1.28e-6 m=1 b=0
XQR05 RC05 N05 P05 VEE npn13G2 Nx=1
XRPR05 P05 VEE VEE rppd w=1e-6 l=7.55e-6 m=1 b=1
XRCA05 VCC A05 VEE rppd w=0.5e-6 l=9.31e-6 m=1 b=13
XRCB05 VCC B05 VEE rppd w=0.5e-6 l=9.31e-6 m=1 b=13
XRAS05 A05 AC05 VEE rppd w=0.5e-6 l=7.48e-6 m=1 b=1
XRBS05 B05 BC05 VEE rppd w=0.5e-6 l=7.48e-6 m=1 b=1
XQA05 AC05 VR05 EA05 VEE npn13G2 Nx=1
XQB05 BC05 P05 EB05 VEE npn13G2 Nx=1
XREA05 EA05 T05 VEE rppd w=0.5e-6 l=1.19e-6 m=1 b=0
XREB05 EB05 T05 VEE rppd w=0.5e-6 l=1.19e-6 m=1 b=0
XRTA05 T05 TC05 VEE rppd w=0.5e-6 l=7.85e-6 m=1 b=3
XQTA05 TC05 VCS TE05 VEE npn13G2 Nx=1
XRTE05 TE05 VEE VEE rppd w=0.5e-6 l=7.28e-6 m=1 b=1
XRCC05D VCC D05 VEE rppd w=0.5e-6 l=8.09e-6 m=1 b=7
XRCG05 VCC G05 VEE rppd w=0.5e-6 l=5.95e-6 m=1 b=3
XRCH05 G05 H05 VEE rppd w=0.5e-6 l=7.13e-6 m=1 b=5
XQC05 D05 A05 S05 VEE npn13G2 Nx=1
XQD05 H05 B05 S05 VEE npn13G2 Nx=1
XRTS05 S05 SC05 VEE rppd w=0.5e-6 l=8.63e-6 m=1 b=3
XQTS05 SC05 VCS SE05 VEE npn13G2 Nx=1
XRSE05 SE05 VEE VEE rppd w=0.5e-6 l=7.28e-6 m=1 b=1
XCM05 G05 B05 cap_cmim w=13.34e-6 l=10e-6 m=1
XCN05 D05 A05 cap_cmim w=13.34e-6 l=10e-6 m=1
XRQOC05 VCC OC05 VEE rppd w=1e-6 l=0.89e-6 m=1 b=0
XQO05 OC05 G05 VR05 VEE npn13G2 Nx=1
XRPO05 VR05 VEE VEE rppd w=0.5e-6 l=10.09e-6 m=1 b=3
XCD05 VCC VR05 cap_cmim w=22e-6 l=26e-6 m=1
XRQRC15 VCC RC15 VEE rppd w=1e-6 l=1.28e-6 m=1 b=0
XQR15 RC15 N15 P15 VEE npn13G2 Nx=1
XRPR15 P15 VEE VEE rppd w=1e-6 l=7.55e-6 m=1 b=1
XRCA15 VCC A15 VEE rppd w=0.5e-6 l=9.31e-6 m=1 b=13
XRCB15 VCC B15 VEE rppd w=0.5e-6 l=9.31e-6 m=1 b=13
XRAS15 A15 AC15 VEE rppd w=0.5e-6 l=8.92e-6 m=1 b=3
XRBS15 B15 BC15 VEE rppd w=0.5e-6 l=8.92e-6 m=1 b=3
XQA15 AC15 VR15 EA15 VEE npn13G2 Nx=1
XQB15 BC15 P15 EB15 VEE npn13G2 Nx=1
XREA15 EA15 T15 VEE rppd w=0.5e-6 l=2.65e-6 m=1 b=0
XREB15 EB15 T15 VEE rppd w=0.5e-6 l=2.65e-6 m=1 b=0
XRTA15 T15 TC15 VEE rppd w=0.5e-6 l=8.45e-6 m=1 b=1
XQTA15 TC15 VCS TE15 VEE npn13G2 Nx=1
XRTE15 TE15 VEE VEE rppd w=0.5e-6 l=7.28e-6 m=1 b=1
XRCC15D VCC D15 VEE rppd w=0.5e-6 l=8.09e-6 m=1 b=7
XRCG15 VCC G15 VEE rppd w=0.5e-6 l=8.76e-6 m=1 b=5
XRCH15 G15 H15 VEE rppd w=0.5e-6 l=7.13e-6 m=1 b=5
XQC15 D15 A15 S15 VEE npn13G2 Nx=1
XQD15 H15 B15 S15 VEE npn13G2 Nx=1
XRTS15 S15 SC15 VEE rppd w=0.5e-6 l=8.63e-6 m=1 b=3
XQTS15 SC15 VCS SE15 VEE npn13G2 Nx=1
XRSE15 SE15 VEE VEE rppd w=0.5e-6 l=7.28e-6 m=1 b=1
XCM15 G15 B15 cap_cmim w=13.34e-6 l=10e-6 m=1
XCN15 D15 A15 cap_cmim w=13.34e-6 l=10e-6 m=1
XRQOC15 VCC OC15 VEE rppd w=1e-6 l=0.89e-6 m=1 b=0
XQO15 OC15 G15 VR15 VEE npn13G2 Nx=1
XRPO15 VR15 VEE VEE rppd w=0.5e-6 l=10.09e-6 m=1 b=3
XCD15 VCC VR15 cap_cmim w=22e-6 l=26e-6 m=1
XRQRC25 VCC RC25 VEE rppd w=1e-6 l=1.28e-6 m=1 b=0
XQR25 RC25 N25 P25 VEE npn13G2 Nx=1
XRPR25 P25 VEE VEE rppd w=1e-6 l=7.55e-6 m=1 b=1
XRCA25 VCC A25 VEE rppd w=0.5e-6 l=9.31e-6 m=1 b=13
XRCB25 VCC B25 VEE rppd w=0.5e-6 l=9.31e-6 m=1 b=13
XRAS25 A25 AC25 VEE rppd w=0.5e-6 l=8.92e-6 m=1 b=3
XRBS25 B25 BC25 VEE rppd w=0.5e-6 l=8.92e-6 m=1 b=3
XQA25 AC25 VR25 EA25 VEE npn13G2 Nx=1
XQB25 BC25 P25 EB25 VEE npn13G2 Nx=1
XREA25 EA25 T25 VEE rppd w=0.5e-6 l=8.1e-6 m=1 b=0
XREB25 EB25 T25 VEE rppd w=0.5e-6 l=8.1e-6 m=1 b=0
XQTA25 T25 VCS TE25 VEE npn13G2 Nx=1
XRTE25 TE25 VEE VEE rppd w=0.5e-6 l=7.28e-6 m=1 b=1
XRCC25D VCC D25 VEE rppd w=0.5e-6 l=8.09e-6 m=1 b=7
XRCG25 VCC G25 VEE rppd w=0.5e-6 l=10.28e-6 m=1 b=7
XRCH25 G25 H25 VEE rppd w=0.5e-6 l=7.13e-6 m=1 b=5
XQC25 D25 A25 S25 VEE npn13G2 Nx=1
XQD25 H25 B25 S25 VEE npn13G2 Nx=1
XRTS25 S25 SC25 VEE rppd w=0.5e-6 l=8.63e-6 m=1 b=3
XQTS25 SC25 VCS SE25 VEE npn13G2 Nx=1
XRSE25 SE25 VEE VEE rppd w=0.5e-6 l=7.28e-6 m=1 b=1
XCM25 G25 B25 cap_cmim w=13.34e-6 l=10e-6 m=1
XCN25 D25 A25 cap_cmim w=13.34e-6 l=10e-6 m=1
XRQOC25 VCC OC25 VEE rppd w=1e-6 l=0.89e-6 m=1 b=0
XQO25 OC25 G25 VR25 VEE npn13G2 Nx=1
XRPO25 VR25 VEE VEE rppd w=0.5e-6 l=10.09e-6 m=1 b=3
XCD25 VCC VR25 cap_cmim w=22e-6 l=26e-6 m=1
XRSUB VEE VEE ptap1 R=262.8 w=0.78e-6 l=0.78e-6
.ends
