* servo_kick: ringing of the VCS bias servos of QENC2 and QDEC2 after a charge kick

.include $ROOT/benches/iref_load.spice
.include $ROOT/benches/pad_lumped.spice

* Shared reference and the unused reference currents
VCC VCC 0 {vdd}
XREF VCC 0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QREF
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

* Encoder held at q = 0, through QTERM onto the pad
BB1 B1 0 V = V(VR05) - 0.1
BB0 B0 0 V = V(VR05) - 0.1
XENC VCC 0 B1 B0 LINE IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM LINE PAD VCC 0 QTERM
XPAD PAD VCC 0 pad_lumped

* Decoder held between q = 1 and q = 2, nearer q = 1, with 10 fF on each bit
BQ Q 0 V = V(VR15) + 0.1
XDEC VCC 0 Q DB1 DB0 IREF1 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
CB1 DB1 0 10f
CB0 DB0 0 10f

* Kick each VCS with 2 fC at 1 ns: 20 uA for 100 ps
IKICKENC 0 XENC.VCS PULSE(0 20u 1n 10p 10p 90p 1)
IKICKDEC 0 XDEC.VCS PULSE(0 20u 1n 10p 10p 90p 1)

.control
option klu
set num_threads=1
echo servo_kick: 2 fC into each VCS at 1 ns
tran 5p 31n 0 20p
wrdata vcs.txt v(xenc.vcs) v(xdec.vcs) v(pad) v(db1) v(db0)

* Peak-to-peak of each VCS in the first 10 ns after the kick and from 20 ns to 30 ns after it
meas tran enc_early_max MAX v(xenc.vcs) from=1n to=11n
meas tran enc_early_min MIN v(xenc.vcs) from=1n to=11n
meas tran enc_late_max MAX v(xenc.vcs) from=21n to=31n
meas tran enc_late_min MIN v(xenc.vcs) from=21n to=31n
meas tran dec_early_max MAX v(xdec.vcs) from=1n to=11n
meas tran dec_early_min MIN v(xdec.vcs) from=1n to=11n
meas tran dec_late_max MAX v(xdec.vcs) from=21n to=31n
meas tran dec_late_min MIN v(xdec.vcs) from=21n to=31n
let enc_early = 1e3 * (enc_early_max - enc_early_min)
let enc_late = 1e3 * (enc_late_max - enc_late_min)
let dec_early = 1e3 * (dec_early_max - dec_early_min)
let dec_late = 1e3 * (dec_late_max - dec_late_min)
let enc_ratio = enc_late / enc_early
let dec_ratio = dec_late / dec_early
echo enc_kick_mv = $&enc_early
echo enc_ring_mv = $&enc_late
echo enc_ring_ratio = $&enc_ratio
echo dec_kick_mv = $&dec_early
echo dec_ring_mv = $&dec_late
echo dec_ring_ratio = $&dec_ratio
.endc

.end
