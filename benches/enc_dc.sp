* enc_dc: QENC2 levels at the pad against the QREF references

.include $ROOT/benches/iref_load.spice

* Shared reference and the unused reference currents
VCC VCC 0 {vdd}
XREF VCC 0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QREF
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

* One encoder per level q = 2 b1 + b0, each on its own supply source, pad open
VCC0 VCC0 0 {vdd}
VB1_0 B1_0 VR05 DC -0.1
VB0_0 B0_0 VR05 DC -0.1
XENC0 VCC0 0 B1_0 B0_0 LINE0 IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM0 LINE0 PAD0 VCC0 0 QTERM

VCC1 VCC1 0 {vdd}
VB1_1 B1_1 VR05 DC -0.1
VB0_1 B0_1 VR05 DC 0.1
XENC1 VCC1 0 B1_1 B0_1 LINE1 IREF1 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM1 LINE1 PAD1 VCC1 0 QTERM

VCC2 VCC2 0 {vdd}
VB1_2 B1_2 VR05 DC 0.1
VB0_2 B0_2 VR05 DC -0.1
XENC2 VCC2 0 B1_2 B0_2 LINE2 IREF2 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM2 LINE2 PAD2 VCC2 0 QTERM

VCC3 VCC3 0 {vdd}
VB1_3 B1_3 VR05 DC 0.1
VB0_3 B0_3 VR05 DC 0.1
XENC3 VCC3 0 B1_3 B0_3 LINE3 IREF3 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM3 LINE3 PAD3 VCC3 0 QTERM

.control

* Use the sparse KLU solver, which reaches the operating point of these large decks ten times faster
option klu
set num_threads=1
echo enc_dc: operating point of the four encoders
op

* Levels and steps
let level0 = v(pad0)
let level1 = v(pad1)
let level2 = v(pad2)
let level3 = v(pad3)
let step01 = level0 - level1
let step12 = level1 - level2
let step23 = level2 - level3
let step_min = (step01 + step12 - abs(step01 - step12)) / 2
let step_min = (step_min + step23 - abs(step_min - step23)) / 2
let step_max = (step01 + step12 + abs(step01 - step12)) / 2
let step_max = (step_max + step23 + abs(step_max - step23)) / 2
let order = (step01 gt 0) * (step12 gt 0) * (step23 gt 0)

* Distance from each level to its nearest reference
let references = vector(3)
let references[0] = v(vr05)
let references[1] = v(vr15)
let references[2] = v(vr25)
let levels = vector(4)
let levels[0] = level0
let levels[1] = level1
let levels[2] = level2
let levels[3] = level3
let margin = 1
let k = 0
while k < 4
  let j = 0
  while j < 3
    let distance = abs(levels[k] - references[j])
    if distance < margin
      let margin = distance
    end
    let j = j + 1
  end
  let k = k + 1
end
let margin = 1e3 * margin

* Largest encoder supply current
let icc = -i(vcc0)
if -i(vcc1) > icc
  let icc = -i(vcc1)
end
if -i(vcc2) > icc
  let icc = -i(vcc2)
end
if -i(vcc3) > icc
  let icc = -i(vcc3)
end
let icc = 1e3 * icc

echo level0_v = $&level0
echo level1_v = $&level1
echo level2_v = $&level2
echo level3_v = $&level3
echo step_min_v = $&step_min
echo step_max_v = $&step_max
echo margin_min_mv = $&margin
echo order_ok = $&order
echo icc_ma = $&icc
.endc

.end
