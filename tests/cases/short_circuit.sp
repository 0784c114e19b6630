* encoder at q = 0: QENC2 and QTERM on QREF, with the pad shorted to VEE by VSHORT
.include $ROOT/benches/iref_load.spice
.options savecurrents
VCC VCC 0 {vdd}
XREF VCC 0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QREF
XLOAD1 IREF1 0 iref_load
XLOAD2 IREF2 0 iref_load
XLOAD3 IREF3 0 iref_load
XLOAD4 IREF4 0 iref_load
XLOAD5 IREF5 0 iref_load
XLOAD6 IREF6 0 iref_load
XLOAD7 IREF7 0 iref_load
XLOAD8 IREF8 0 iref_load
XLOAD9 IREF9 0 iref_load
XLOAD10 IREF10 0 iref_load
XLOAD11 IREF11 0 iref_load
XLOAD12 IREF12 0 iref_load
XLOAD13 IREF13 0 iref_load
XLOAD14 IREF14 0 iref_load
XLOAD15 IREF15 0 iref_load
VB1 B1 VR05 DC -0.1
VB0 B0 VR05 DC -0.1
XENC VCC 0 B1 B0 LINE IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM LINE PAD VCC 0 QTERM
VSHORT PAD 0 0
