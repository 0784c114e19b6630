* current_density: operating point of four encoder links and their decoders for the current density check

.include $ROOT/benches/iref_load.spice

* Save the current of every terminal probe
.options savecurrents

* Shared reference and the unused reference currents
VCC VCC 0 {vdd}
XREF VCC 0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QREF
XLOAD8 IREF8 0 iref_load
XLOAD9 IREF9 0 iref_load
XLOAD10 IREF10 0 iref_load
XLOAD11 IREF11 0 iref_load
XLOAD12 IREF12 0 iref_load
XLOAD13 IREF13 0 iref_load
XLOAD14 IREF14 0 iref_load
XLOAD15 IREF15 0 iref_load

* Link q = 2 b1 + b0: encoder on IREFq, termination, and a decoder on IREF(q+4) at the pad
VCC0 VCC0 0 {vdd}
VB1_0 B1_0 VR05 DC -0.1
VB0_0 B0_0 VR05 DC -0.1
XENC0 VCC0 0 B1_0 B0_0 LINE0 IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM0 LINE0 PAD0 VCC0 0 QTERM
VCCD0 VCCD0 0 {vdd}
XDEC0 VCCD0 0 PAD0 D1_0 D0_0 IREF4 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2

VCC1 VCC1 0 {vdd}
VB1_1 B1_1 VR05 DC -0.1
VB0_1 B0_1 VR05 DC 0.1
XENC1 VCC1 0 B1_1 B0_1 LINE1 IREF1 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM1 LINE1 PAD1 VCC1 0 QTERM
VCCD1 VCCD1 0 {vdd}
XDEC1 VCCD1 0 PAD1 D1_1 D0_1 IREF5 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2

VCC2 VCC2 0 {vdd}
VB1_2 B1_2 VR05 DC 0.1
VB0_2 B0_2 VR05 DC -0.1
XENC2 VCC2 0 B1_2 B0_2 LINE2 IREF2 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM2 LINE2 PAD2 VCC2 0 QTERM
VCCD2 VCCD2 0 {vdd}
XDEC2 VCCD2 0 PAD2 D1_2 D0_2 IREF6 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2

VCC3 VCC3 0 {vdd}
VB1_3 B1_3 VR05 DC 0.1
VB0_3 B0_3 VR05 DC 0.1
XENC3 VCC3 0 B1_3 B0_3 LINE3 IREF3 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM3 LINE3 PAD3 VCC3 0 QTERM
VCCD3 VCCD3 0 {vdd}
XDEC3 VCCD3 0 PAD3 D1_3 D0_3 IREF7 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2

.control

* Use the sparse KLU solver, which reaches the operating point of these large decks ten times faster
option klu
set num_threads=1
echo current_density: operating point of the four links
op
echo "* current density values" > op.txt
print all >> op.txt
echo "* current density end" >> op.txt
.endc

.end
