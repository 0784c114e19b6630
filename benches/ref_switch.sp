* ref_switch: QREF references while eight QDEC2 switch together

.include $ROOT/benches/iref_load.spice

* Shared reference and the reference currents that no decoder takes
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

* Eight decoders, each fed through the 50 Ohm of its line, outputs into 10 fF
VQ0 S0 0 PWL(0 2.4 1n 2.4)
RS0 S0 Q0 50
XDEC0 VCC 0 Q0 B1_0 B0_0 IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
CB1_0 B1_0 0 10f
CB0_0 B0_0 0 10f
VQ1 S1 0 PWL(0 2.4 1n 2.4)
RS1 S1 Q1 50
XDEC1 VCC 0 Q1 B1_1 B0_1 IREF1 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
CB1_1 B1_1 0 10f
CB0_1 B0_1 0 10f
VQ2 S2 0 PWL(0 2.4 1n 2.4)
RS2 S2 Q2 50
XDEC2 VCC 0 Q2 B1_2 B0_2 IREF2 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
CB1_2 B1_2 0 10f
CB0_2 B0_2 0 10f
VQ3 S3 0 PWL(0 2.4 1n 2.4)
RS3 S3 Q3 50
XDEC3 VCC 0 Q3 B1_3 B0_3 IREF3 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
CB1_3 B1_3 0 10f
CB0_3 B0_3 0 10f
VQ4 S4 0 PWL(0 2.4 1n 2.4)
RS4 S4 Q4 50
XDEC4 VCC 0 Q4 B1_4 B0_4 IREF4 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
CB1_4 B1_4 0 10f
CB0_4 B0_4 0 10f
VQ5 S5 0 PWL(0 2.4 1n 2.4)
RS5 S5 Q5 50
XDEC5 VCC 0 Q5 B1_5 B0_5 IREF5 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
CB1_5 B1_5 0 10f
CB0_5 B0_5 0 10f
VQ6 S6 0 PWL(0 2.4 1n 2.4)
RS6 S6 Q6 50
XDEC6 VCC 0 Q6 B1_6 B0_6 IREF6 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
CB1_6 B1_6 0 10f
CB0_6 B0_6 0 10f
VQ7 S7 0 PWL(0 2.4 1n 2.4)
RS7 S7 Q7 50
XDEC7 VCC 0 Q7 B1_7 B0_7 IREF7 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
CB1_7 B1_7 0 10f
CB0_7 B0_7 0 10f

.control
option klu
set num_threads=1

* Set q = 0 and q = 3 half a step from the references of the operating point
echo ref_switch: operating point
op
let high = v(vr05) + 0.1
let low = v(vr05) - 0.5
set high = "$&high"
set low = "$&low"

* Switch every decoder from q = 0 to q = 3 and back, with 80 ps edges
alter @vq0[pwl] = [ 0 $high 2e-9 $high 2.08e-9 $low 6e-9 $low 6.08e-9 $high ]
alter @vq1[pwl] = [ 0 $high 2e-9 $high 2.08e-9 $low 6e-9 $low 6.08e-9 $high ]
alter @vq2[pwl] = [ 0 $high 2e-9 $high 2.08e-9 $low 6e-9 $low 6.08e-9 $high ]
alter @vq3[pwl] = [ 0 $high 2e-9 $high 2.08e-9 $low 6e-9 $low 6.08e-9 $high ]
alter @vq4[pwl] = [ 0 $high 2e-9 $high 2.08e-9 $low 6e-9 $low 6.08e-9 $high ]
alter @vq5[pwl] = [ 0 $high 2e-9 $high 2.08e-9 $low 6e-9 $low 6.08e-9 $high ]
alter @vq6[pwl] = [ 0 $high 2e-9 $high 2.08e-9 $low 6e-9 $low 6.08e-9 $high ]
alter @vq7[pwl] = [ 0 $high 2e-9 $high 2.08e-9 $low 6e-9 $low 6.08e-9 $high ]
echo ref_switch: eight decoders switching together
tran 2p 10n 0 2p
wrdata refs.txt v(vr05) v(vr15) v(vr25)
.endc

.end
