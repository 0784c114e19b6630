* xschem netlist of cells/QENC2/QENC2.sch as cells/QENC2/schematic.py drew it, with the servo's RZ and CCOMP added since, kept to check the redrawn schematic against
.subckt QENC2 VCC VEE B1 B0 OUT IREF VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11
+ IREF12 IREF13 IREF14 IREF15
*.PININFO VCC:B VEE:B B1:B B0:B OUT:B IREF:B VR05:B VR15:B VR25:B IREF0:B IREF1:B IREF2:B IREF3:B IREF4:B IREF5:B IREF6:B IREF7:B
*+ IREF8:B IREF9:B IREF10:B IREF11:B IREF12:B IREF13:B IREF14:B IREF15:B
XQIN IREF IREF EIN VEE npn13G2 Nx=1
XRIN EIN VEE VEE rppd w=1e-6 l=6.72e-6 m=1 b=3
XQVAA VCS IREF VT VEE npn13G2 Nx=1
XQVBA VBX VCS VT VEE npn13G2 Nx=1
XQVAB VCS IREF VT VEE npn13G2 Nx=1
XQVBB VBX VCS VT VEE npn13G2 Nx=1
XRVT VT VEE VEE rppd w=1e-6 l=7.47e-6 m=1 b=0
XRVO VCC VO VEE rppd w=0.5e-6 l=9.08e-6 m=1 b=5
XRVX VO VBX VEE rppd w=0.5e-6 l=9.23e-6 m=1 b=1
XRVH VCC VHC VEE rppd w=0.5e-6 l=8.49e-6 m=1 b=0
XRVG VHC VEE VEE rppd w=0.5e-6 l=9.81e-6 m=1 b=1
XQVH VHC VO VCS VEE npn13G2 Nx=1
XRVP VCS VEE VEE rppd w=0.5e-6 l=9.12e-6 m=1 b=3
XCVCS VCS VEE cap_cmim w=30e-6 l=22.5e-6 m=1
XRZ VO VZ VEE rppd w=0.5e-6 l=1.69e-6 m=1 b=0
XCCOMP VZ VEE cap_cmim w=16.7e-6 l=20e-6 m=1
XRCB1 VCC VLB VEE rppd w=0.5e-6 l=1.67e-6 m=1 b=0
XRCB2 VLB VCB VEE rppd w=0.5e-6 l=5.81e-6 m=1 b=3
XRCB3 VCB VCX VEE rppd w=0.5e-6 l=9.46e-6 m=1 b=0
XQCB VCX VCS ECB VEE npn13G2 Nx=4
XRCB ECB VEE VEE rppd w=1e-6 l=7.47e-6 m=1 b=0
XRCM VCC CM VEE rppd w=1e-6 l=4.45e-6 m=1 b=0
XRB1P CM D1 VEE rppd w=1e-6 l=4.37e-6 m=1 b=0
XRB1N CM D1N VEE rppd w=1e-6 l=4.37e-6 m=1 b=0
XQI1A D1N B1 T1 VEE npn13G2 Nx=1
XQI1B D1 VR05 T1 VEE npn13G2 Nx=1
XRT1 T1 TS1 VEE rppd w=1e-6 l=5.34e-6 m=1 b=0
XQT1S TS1 VCS ET1S VEE npn13G2 Nx=10
XRT1S ET1S VEE VEE rppd w=1e-6 l=2.82e-6 m=1 b=0
XRB0P CM D0 VEE rppd w=1e-6 l=4.37e-6 m=1 b=0
XRB0N CM D0N VEE rppd w=1e-6 l=4.37e-6 m=1 b=0
XQI0A D0N B0 T0 VEE npn13G2 Nx=1
XQI0B D0 VR05 T0 VEE npn13G2 Nx=1
XRT0 T0 TS0 VEE rppd w=1e-6 l=5.34e-6 m=1 b=0
XQT0S TS0 VCS ET0S VEE npn13G2 Nx=10
XRT0S ET0S VEE VEE rppd w=1e-6 l=2.82e-6 m=1 b=0
XQW1A SUM D1 W1 VEE npn13G2 Nx=1
XQW1B DUM D1N W1 VEE npn13G2 Nx=1
XQK1 W1 VCB K1 VEE npn13G2 Nx=1
XQS1A K1 VCS ES1A VEE npn13G2 Nx=5
XRS1A ES1A VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XQS1B K1 VCS ES1B VEE npn13G2 Nx=5
XRS1B ES1B VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XQS1C K1 VCS ES1C VEE npn13G2 Nx=5
XRS1C ES1C VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XQS1D K1 VCS ES1D VEE npn13G2 Nx=5
XRS1D ES1D VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XQS1E K1 VCS ES1E VEE npn13G2 Nx=5
XRS1E ES1E VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XQS1F K1 VCS ES1F VEE npn13G2 Nx=5
XRS1F ES1F VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XQS1G K1 VCS ES1G VEE npn13G2 Nx=5
XRS1G ES1G VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XQS1H K1 VCS ES1H VEE npn13G2 Nx=5
XRS1H ES1H VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XQW0A SUM D0 W0 VEE npn13G2 Nx=1
XQW0B DUM D0N W0 VEE npn13G2 Nx=1
XQK0 W0 VCB K0 VEE npn13G2 Nx=1
XQS0A K0 VCS ES0A VEE npn13G2 Nx=5
XRS0A ES0A VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XQS0B K0 VCS ES0B VEE npn13G2 Nx=5
XRS0B ES0B VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XQS0C K0 VCS ES0C VEE npn13G2 Nx=5
XRS0C ES0C VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XQS0D K0 VCS ES0D VEE npn13G2 Nx=5
XRS0D ES0D VEE VEE rppd w=1e-6 l=5.92e-6 m=1 b=0
XRL VCC SUM VEE rppd w=4e-6 l=5.89e-6 m=1 b=0
XRLD VCC DUM VEE rppd w=4e-6 l=5.89e-6 m=1 b=0
XRFC VCC FC VEE rppd w=10e-6 l=0.81e-6 m=1 b=0
XQF1 FC SUM OUT VEE npn13G2 Nx=8
XQF2 FC SUM OUT VEE npn13G2 Nx=8
XRPD OUT VEE VEE rppd w=9.5e-6 l=10.33e-6 m=1 b=0
XQLIM SUM VLB FC VEE npn13G2 Nx=1
XRTAP VEE VEE ptap1 R=262.8 w=0.78e-6 l=0.78e-6
.ends
