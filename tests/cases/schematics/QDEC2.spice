* xschem netlist of cells/QDEC2/QDEC2.sch as cells/QDEC2/schematic.py drew it, with the servo's RZ and CCOMP added since, kept to check the redrawn schematic against
.subckt QDEC2 VCC VEE Q B1 B0 IREF VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11 IREF12
+ IREF13 IREF14 IREF15
*.PININFO VCC:B VEE:B Q:B B1:B B0:B IREF:B VR05:B VR15:B VR25:B IREF0:B IREF1:B IREF2:B IREF3:B IREF4:B IREF5:B IREF6:B IREF7:B
*+ IREF8:B IREF9:B IREF10:B IREF11:B IREF12:B IREF13:B IREF14:B IREF15:B
XQIN IREF IREF EIN VEE npn13G2 Nx=1
XRIN EIN VEE VEE rppd w=1e-6 l=6.72e-6 m=1 b=3
XQVA VCS IREF VT VEE npn13G2 Nx=1
XQVB VBX VCS VT VEE npn13G2 Nx=1
XRVT VT VEE VEE rppd w=1e-6 l=6.97e-6 m=1 b=1
XRVO VCC VO VEE rppd w=0.5e-6 l=9.04e-6 m=1 b=11
XRVX VO VBX VEE rppd w=0.5e-6 l=9.12e-6 m=1 b=3
XRVH VCC VHC VEE rppd w=0.5e-6 l=7.48e-6 m=1 b=1
XRVG VHC VEE VEE rppd w=0.5e-6 l=9.12e-6 m=1 b=3
XQVH VHC VO VCS VEE npn13G2 Nx=1
XRVP VCS VEE VEE rppd w=0.5e-6 l=9.12e-6 m=1 b=3
XCVCS VCS VEE cap_cmim w=30e-6 l=22e-6 m=1
XRZ VO VZ VEE rppd w=0.5e-6 l=2.68e-6 m=1 b=0
XCCOMP VZ VEE cap_cmim w=12e-6 l=16.7e-6 m=1
XRYQ VCC VYQ VEE rppd w=1e-6 l=7.47e-6 m=1 b=0
XRYR VYQ VYR VEE rppd w=1e-6 l=3.6e-6 m=1 b=0
XRYX VYR VX VEE rppd w=1e-6 l=8.17e-6 m=1 b=3
XRYK VX KY VEE rppd w=1e-6 l=7.2e-6 m=1 b=3
XQSY KY VCS ESY VEE npn13G2 Nx=4
XRSY ESY VEE VEE rppd w=1e-6 l=7.47e-6 m=1 b=0
XCVYQ VCC VYQ cap_cmim w=7e-6 l=7e-6 m=1
XCVYR VCC VYR cap_cmim w=7e-6 l=7e-6 m=1
XCVX VCC VX cap_cmim w=7e-6 l=7e-6 m=1
XQDB VCC VCC DB VEE npn13G2 Nx=1
XRDB DB VB VEE rppd w=1e-6 l=9.6e-6 m=1 b=0
XRDK VB KB VEE rppd w=1e-6 l=9.14e-6 m=1 b=3
XQSB KB VCS ESB VEE npn13G2 Nx=4
XRSB ESB VEE VEE rppd w=1e-6 l=7.47e-6 m=1 b=0
XRQB Q VB VEE rppd w=0.5e-6 l=9.05e-6 m=1 b=9
XRQI Q QI VEE rppd w=2e-6 l=0.89e-6 m=1 b=0
XCD05 VCC VR05 cap_cmim w=22e-6 l=22e-6 m=1
XCD15 VCC VR15 cap_cmim w=22e-6 l=22e-6 m=1
XCD25 VCC VR25 cap_cmim w=22e-6 l=22e-6 m=1
XRCM VCC CM VEE rppd w=8e-6 l=0.96e-6 m=1 b=0
XQP05A CA05 QI T05 VEE npn13G2 Nx=1
XQP05B CB05 VR05 T05 VEE npn13G2 Nx=1
XRT05 T05 VEE VEE rppd w=1e-6 l=5.62e-6 m=1 b=1
XQK05A PA05 VYQ CA05 VEE npn13G2 Nx=1
XQK05B PB05 VYR CB05 VEE npn13G2 Nx=1
XRKA05 CA05 VEE VEE rppd w=0.5e-6 l=9.05e-6 m=1 b=9
XRKB05 CB05 VEE VEE rppd w=0.5e-6 l=9.05e-6 m=1 b=9
XRL05A CM PA05 VEE rppd w=1e-6 l=1.47e-6 m=1 b=0
XRL05B CM PB05 VEE rppd w=1e-6 l=1.47e-6 m=1 b=0
XQP15A CA15 QI T15 VEE npn13G2 Nx=1
XQP15B CB15 VR15 T15 VEE npn13G2 Nx=1
XRT15 T15 VEE VEE rppd w=1e-6 l=5.03e-6 m=1 b=1
XQK15A PA15 VYQ CA15 VEE npn13G2 Nx=1
XQK15B PB15 VYR CB15 VEE npn13G2 Nx=1
XRKA15 CA15 VEE VEE rppd w=0.5e-6 l=9.05e-6 m=1 b=9
XRKB15 CB15 VEE VEE rppd w=0.5e-6 l=9.05e-6 m=1 b=9
XRL15A CM PA15 VEE rppd w=1e-6 l=1.47e-6 m=1 b=0
XRL15B CM PB15 VEE rppd w=1e-6 l=1.47e-6 m=1 b=0
XQP25A CA25 QI T25 VEE npn13G2 Nx=1
XQP25B CB25 VR25 T25 VEE npn13G2 Nx=1
XRT25 T25 VEE VEE rppd w=1e-6 l=10.18e-6 m=1 b=0
XQK25A PA25 VYQ CA25 VEE npn13G2 Nx=1
XQK25B PB25 VYR CB25 VEE npn13G2 Nx=1
XRKA25 CA25 VEE VEE rppd w=0.5e-6 l=9.05e-6 m=1 b=9
XRKB25 CB25 VEE VEE rppd w=0.5e-6 l=9.05e-6 m=1 b=9
XRL25A CM PA25 VEE rppd w=1e-6 l=1.47e-6 m=1 b=0
XRL25B CM PB25 VEE rppd w=1e-6 l=1.47e-6 m=1 b=0
XRLB01 VCC B01 VEE rppd w=1e-6 l=2.15e-6 m=1 b=0
XRLB02 VCC B02 VEE rppd w=1e-6 l=2.15e-6 m=1 b=0
XRLB1L VCC B1L VEE rppd w=1e-6 l=2.15e-6 m=1 b=0
XQS05A B01 PA05 U05 VEE npn13G2 Nx=1
XQS05B VCC PB05 U05 VEE npn13G2 Nx=1
XQH05 U05 VX K05 VEE npn13G2 Nx=1
XQS05 K05 VCS ES05 VEE npn13G2 Nx=16
XRS05 ES05 VEE VEE rppd w=1e-6 l=1.66e-6 m=1 b=0
XQS15A B1L PA15 U15 VEE npn13G2 Nx=1
XQS15B B02 PB15 U15 VEE npn13G2 Nx=1
XQH15 U15 VX K15 VEE npn13G2 Nx=1
XQS15 K15 VCS ES15 VEE npn13G2 Nx=16
XRS15 ES15 VEE VEE rppd w=1e-6 l=1.66e-6 m=1 b=0
XQS25A B02 PA25 U25 VEE npn13G2 Nx=1
XQS25B VCC PB25 U25 VEE npn13G2 Nx=1
XQH25 U25 VX K25 VEE npn13G2 Nx=1
XQS25 K25 VCS ES25 VEE npn13G2 Nx=16
XRS25 ES25 VEE VEE rppd w=1e-6 l=1.66e-6 m=1 b=0
XRLMID VCC MID VEE rppd w=1e-6 l=2.15e-6 m=1 b=0
XRCMID MID MC VEE rppd w=1e-6 l=8.26e-6 m=1 b=1
XQHM MC VX KM VEE npn13G2 Nx=1
XQSM KM VCS ESM VEE npn13G2 Nx=6
XRSM ESM VEE VEE rppd w=1e-6 l=4.89e-6 m=1 b=0
XRO0 VCC O0 VEE rppd w=1e-6 l=2.01e-6 m=1 b=0
XRO0N VCC O0N VEE rppd w=1e-6 l=2.01e-6 m=1 b=0
XQF01 O0 B01 B0L VEE npn13G2 Nx=1
XQF02 O0 B02 B0L VEE npn13G2 Nx=1
XQR0 O0N MID B0L VEE npn13G2 Nx=1
XQH0 B0L VX K0 VEE npn13G2 Nx=1
XQSG0 K0 VCS ESG0 VEE npn13G2 Nx=16
XRSG0 ESG0 VEE VEE rppd w=1e-6 l=1.66e-6 m=1 b=0
XRO1 VCC O1 VEE rppd w=1e-6 l=2.01e-6 m=1 b=0
XRO1N VCC O1N VEE rppd w=1e-6 l=2.01e-6 m=1 b=0
XQF1L O1 B1L G1 VEE npn13G2 Nx=1
XQR1 O1N MID G1 VEE npn13G2 Nx=1
XQH1 G1 VX K1 VEE npn13G2 Nx=1
XQSG1 K1 VCS ESG1 VEE npn13G2 Nx=16
XRSG1 ESG1 VEE VEE rppd w=1e-6 l=1.66e-6 m=1 b=0
XQO1 VCC O1 B1 VEE npn13G2 Nx=1
XRPO1 B1 VEE VEE rppd w=1e-6 l=7.55e-6 m=1 b=1
XQO0 VCC O0 B0 VEE npn13G2 Nx=1
XRPO0 B0 VEE VEE rppd w=1e-6 l=7.55e-6 m=1 b=1
XRTAP VEE VEE ptap1 R=262.8 w=0.78e-6 l=0.78e-6
.ends
