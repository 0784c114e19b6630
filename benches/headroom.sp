* headroom: npn13G2 limits over QREF, QENC2, QDEC2 and the QTERM follower fixture

.include $ROOT/benches/follower.spice
.include $ROOT/benches/iref_load.spice
.options savecurrents

VCC VCC 0 {vdd}
XREF VCC 0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QREF

* Load the reference currents that no cell takes with a cell's bias diode
XLOAD8 IREF8 0 iref_load
XLOAD9 IREF9 0 iref_load
XLOAD10 IREF10 0 iref_load
XLOAD11 IREF11 0 iref_load
XLOAD12 IREF12 0 iref_load
XLOAD13 IREF13 0 iref_load
XLOAD14 IREF14 0 iref_load
XLOAD15 IREF15 0 iref_load

* QENC2 in each input state into its own QTERM, pad open
VB1_0_0 ENC_B1_0_B0_0_B1 VR05 DC -0.1
VB0_0_0 ENC_B1_0_B0_0_B0 VR05 DC -0.1
XENC_B1_0_B0_0 VCC 0 ENC_B1_0_B0_0_B1 ENC_B1_0_B0_0_B0 ENC_B1_0_B0_0_OUT IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3
+ IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM_B1_0_B0_0 ENC_B1_0_B0_0_OUT ENC_B1_0_B0_0_PAD VCC 0 QTERM
VB1_0_1 ENC_B1_0_B0_1_B1 VR05 DC -0.1
VB0_0_1 ENC_B1_0_B0_1_B0 VR05 DC 0.1
XENC_B1_0_B0_1 VCC 0 ENC_B1_0_B0_1_B1 ENC_B1_0_B0_1_B0 ENC_B1_0_B0_1_OUT IREF1 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3
+ IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM_B1_0_B0_1 ENC_B1_0_B0_1_OUT ENC_B1_0_B0_1_PAD VCC 0 QTERM
VB1_1_0 ENC_B1_1_B0_0_B1 VR05 DC 0.1
VB0_1_0 ENC_B1_1_B0_0_B0 VR05 DC -0.1
XENC_B1_1_B0_0 VCC 0 ENC_B1_1_B0_0_B1 ENC_B1_1_B0_0_B0 ENC_B1_1_B0_0_OUT IREF2 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3
+ IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM_B1_1_B0_0 ENC_B1_1_B0_0_OUT ENC_B1_1_B0_0_PAD VCC 0 QTERM
VB1_1_1 ENC_B1_1_B0_1_B1 VR05 DC 0.1
VB0_1_1 ENC_B1_1_B0_1_B0 VR05 DC 0.1
XENC_B1_1_B0_1 VCC 0 ENC_B1_1_B0_1_B1 ENC_B1_1_B0_1_B0 ENC_B1_1_B0_1_OUT IREF3 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3
+ IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM_B1_1_B0_1 ENC_B1_1_B0_1_OUT ENC_B1_1_B0_1_PAD VCC 0 QTERM

* QDEC2 at each of the four nominal levels, q = 0 at VR05 + 0.1 V
VQ0 DEC_Q0_Q VR05 DC 0.1
XDEC_Q0 VCC 0 DEC_Q0_Q DEC_Q0_B1 DEC_Q0_B0 IREF4 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3
+ IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
VQ1 DEC_Q1_Q VR05 DC -0.1
XDEC_Q1 VCC 0 DEC_Q1_Q DEC_Q1_B1 DEC_Q1_B0 IREF5 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3
+ IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
VQ2 DEC_Q2_Q VR05 DC -0.3
XDEC_Q2 VCC 0 DEC_Q2_Q DEC_Q2_B1 DEC_Q2_B0 IREF6 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3
+ IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
VQ3 DEC_Q3_Q VR05 DC -0.5
XDEC_Q3 VCC 0 DEC_Q3_Q DEC_Q3_B1 DEC_Q3_B0 IREF7 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3
+ IREF4 IREF5 IREF6 IREF7 IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2

* Reference-line load, switched on for the second operating point
ILOAD05 VR05 0 DC 0
ILOAD15 VR15 0 DC 0
ILOAD25 VR25 0 DC 0

* Follower fixture into QTERM at each of the four levels
XFOLLOW0 VCC 0 LINE0 follower_fixture q=0
XTERM0 LINE0 PAD0 VCC 0 QTERM
XFOLLOW1 VCC 0 LINE1 follower_fixture q=1
XTERM1 LINE1 PAD1 VCC 0 QTERM
XFOLLOW2 VCC 0 LINE2 follower_fixture q=2
XTERM2 LINE2 PAD2 VCC 0 QTERM
XFOLLOW3 VCC 0 LINE3 follower_fixture q=3
XTERM3 LINE3 PAD3 VCC 0 QTERM

.control

* Use the sparse KLU solver, which reaches the operating point of these large decks ten times faster
option klu
op
echo "* headroom listing" > op_unloaded.txt
listing e >> op_unloaded.txt
echo "* headroom values" >> op_unloaded.txt
print all >> op_unloaded.txt
echo "* headroom end" >> op_unloaded.txt
alter iload05 dc = 0.34m
alter iload15 dc = 0.34m
alter iload25 dc = 0.34m
op
echo "* headroom listing" > op_loaded.txt
listing e >> op_loaded.txt
echo "* headroom values" >> op_loaded.txt
print all >> op_loaded.txt
echo "* headroom end" >> op_loaded.txt
.endc
.end
