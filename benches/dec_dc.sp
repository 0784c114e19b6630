* dec_dc: QDEC2 outputs over a DC sweep of the four-level input

.include $ROOT/benches/iref_load.spice

* Shared reference and the unused reference currents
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

* Decoder on its own supply source, input referred to VR05
* q = 0 sits at VR05 + 0.1 V and q = 3 at VR05 - 0.5 V, so the sweep runs past both ends.
VCCD VCCD 0 {vdd}
VQ Q VR05 DC 0
XDEC VCCD 0 Q B1 B0 IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2

.control

* Use the sparse KLU solver, which reaches the operating point of these large decks ten times faster
option klu
set num_threads=1
echo dec_dc: sweeping q around VR05
dc VQ 0.25 -0.75 -2m
wrdata sweep.txt v(q) v(b1) v(b0) v(xdec.b01) v(xdec.b02) v(vr05) v(vr15) v(vr25)

* Largest decoder supply current
let icc = 1e3 * vecmax(-i(vccd))
echo icc_ma = $&icc
.endc

.end
