* enc_tran: QENC2 delays over the 12 level transitions, through QTERM onto the pad

.include $ROOT/benches/iref_load.spice
.include $ROOT/benches/pad_lumped.spice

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

* Bits 0.1 V either side of VR05, each visiting the order of dec_tran: q = 0 1 0 2 0 3 1 2 1 3 2 3 0,
* 1 ns a level and 80 ps edges (20 % of a 2.5 Gbaud symbol)
VP1 P1 0 PWL(0 -0.1 1n -0.1 1.08n -0.1 2n -0.1 2.08n -0.1 3n -0.1 3.08n 0.1 4n 0.1 4.08n -0.1 5n -0.1 5.08n 0.1
+ 6n 0.1 6.08n -0.1 7n -0.1 7.08n 0.1 8n 0.1 8.08n -0.1 9n -0.1 9.08n 0.1 10n 0.1 10.08n 0.1 11n 0.1 11.08n 0.1
+ 12n 0.1 12.08n -0.1)
VP0 P0 0 PWL(0 -0.1 1n -0.1 1.08n 0.1 2n 0.1 2.08n -0.1 3n -0.1 3.08n -0.1 4n -0.1 4.08n -0.1 5n -0.1 5.08n 0.1
+ 6n 0.1 6.08n 0.1 7n 0.1 7.08n -0.1 8n -0.1 8.08n 0.1 9n 0.1 9.08n 0.1 10n 0.1 10.08n -0.1 11n -0.1 11.08n 0.1
+ 12n 0.1 12.08n -0.1)
BB1 B1 0 V = V(VR05) + V(P1)
BB0 B0 0 V = V(VR05) + V(P0)

* Encoder through QTERM onto the pad, the lumped model of the kit's analog pad
XENC VCC 0 B1 B0 LINE IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM LINE PAD VCC 0 QTERM
XPAD PAD VCC 0 pad_lumped

.control
option klu
set num_threads=1
echo enc_tran: 12 transitions
tran 1p 13n 0 10p
wrdata wave.txt v(b1) v(b0) v(pad) v(vr05)
.endc

.end
