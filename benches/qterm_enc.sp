* qterm_enc: source impedance at the pad of QENC2 and QTERM in each input state, biased from QREF

.include $ROOT/benches/iref_load.spice

* Shared reference, IREF0 for the encoder and a cell's bias load on every other line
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

* Encoder through QTERM, bits 0.1 V either side of VR05, pad cell removed
VB1 B1 VR05 DC -0.1
VB0 B0 VR05 DC -0.1
XENC VCC 0 B1 B0 LINE IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM LINE PAD VCC 0 QTERM

* Drive the pad with a unit AC current, so the pad's voltage reads in Ohm
IPAD 0 PAD DC 0 AC 1

.control
option klu
set num_threads=1

* Judge both ends of the band up to the Nyquist rate of 2.5 Gbaud in each state q = 2 b1 + b0
foreach q 0 1 2 3
  if $q = 0
    alter VB1 dc = -0.1
    alter VB0 dc = -0.1
  end
  if $q = 1
    alter VB1 dc = -0.1
    alter VB0 dc = 0.1
  end
  if $q = 2
    alter VB1 dc = 0.1
    alter VB0 dc = -0.1
  end
  if $q = 3
    alter VB1 dc = 0.1
    alter VB0 dc = 0.1
  end
  echo qterm_enc: state q = $q
  ac dec 40 10meg 1.25g
  meas ac zout_low MIN vm(pad)
  meas ac zout_high MAX vm(pad)
  meas ac zout_10meg FIND vm(pad) AT=10meg
  meas ac zout_nyquist FIND vm(pad) AT=1.25g
  echo zout_ohm = $&zout_low
  echo zout_ohm = $&zout_high
  echo zout_q{$q}_10meg_ohm = $&zout_10meg
  echo zout_q{$q}_nyquist_ohm = $&zout_nyquist
end
.endc
.end
