* dec_tran: QDEC2 delays over the 12 level transitions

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

* Decoder driven from an ideal source, each output into 10 fF of ECL input and wire
VQ Q 0 PWL(0 2.4 1n 2.4)
XDEC VCC 0 Q B1 B0 IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
CB1 B1 0 10f
CB0 B0 0 10f

.control
option klu
set num_threads=1

* Put the four levels half a step apart around the references of the operating point
echo dec_tran: operating point
op
let l0 = v(vr05) + 0.1
let l1 = v(vr05) - 0.1
let l2 = v(vr05) - 0.3
let l3 = v(vr05) - 0.5
set l0 = "$&l0"
set l1 = "$&l1"
set l2 = "$&l2"
set l3 = "$&l3"

* Visit every ordered pair of levels once, 1 ns a level, 80 ps edges (20 % of a 2.5 Gbaud symbol)
alter @vq[pwl] = [ 0 $l0 1e-9 $l0 1.08e-9 $l1 2e-9 $l1 2.08e-9 $l0 3e-9 $l0 3.08e-9 $l2 4e-9 $l2 4.08e-9 $l0 5e-9 $l0 5.08e-9 $l3 6e-9 $l3 6.08e-9 $l1 7e-9 $l1 7.08e-9 $l2 8e-9 $l2 8.08e-9 $l1 9e-9 $l1 9.08e-9 $l3 10e-9 $l3 10.08e-9 $l2 11e-9 $l2 11.08e-9 $l3 12e-9 $l3 12.08e-9 $l0 ]
echo dec_tran: 12 transitions
tran 1p 13n 0 2p
wrdata wave.txt v(q) v(b1) v(b0) v(vr05) v(vr15) v(vr25)
.endc

.end
