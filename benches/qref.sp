* QREF reference generator testbench

* supply, cell and reference-line loads
VCC VCC 0 DC {vdd} PWL(0 0 1u {vdd})
XDUT VCC 0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QREF
ILD05 VR05 0 DC 0
ILD15 VR15 0 DC 0
ILD25 VR25 0 DC 0

* cell bias inputs, one cell load each, the last on its own VEE
.include $ROOT/benches/iref_load.spice
VM0 IREF0 L0 0
VM1 IREF1 L1 0
VM2 IREF2 L2 0
VM3 IREF3 L3 0
VM4 IREF4 L4 0
VM5 IREF5 L5 0
VM6 IREF6 L6 0
VM7 IREF7 L7 0
VM8 IREF8 L8 0
VM9 IREF9 L9 0
VM10 IREF10 L10 0
VM11 IREF11 L11 0
VM12 IREF12 L12 0
VM13 IREF13 L13 0
VM14 IREF14 L14 0
VM15 IREF15 L15 0
XB0 L0 0 iref_load
XB1 L1 0 iref_load
XB2 L2 0 iref_load
XB3 L3 0 iref_load
XB4 L4 0 iref_load
XB5 L5 0 iref_load
XB6 L6 0 iref_load
XB7 L7 0 iref_load
XB8 L8 0 iref_load
XB9 L9 0 iref_load
XB10 L10 0 iref_load
XB11 L11 0 iref_load
XB12 L12 0 iref_load
XB13 L13 0 iref_load
XB14 L14 0 iref_load
XB15 L15 FARVEE iref_load

* VEE of the last cell, offset for the rail-drop check
VFAR FARVEE 0 DC 0

.control
set num_threads=1

* operating point with every reference current flowing
echo qref: operating point
op
let vr05_op = v(vr05)
let vr15_op = v(vr15)
let vr25_op = v(vr25)
let iref_op = i(vm0)
let icc_op = -i(vcc)
let ifar_op = i(vm15)
let vcc_op = v(vcc)
set vcc_final = "$&vcc_op"
set vr05_final = "$&vr05_op"
set vr15_final = "$&vr15_op"
set vr25_final = "$&vr25_op"
set iref_final = "$&iref_op"
set icc_value = "$&icc_op"
set ifar_value = "$&ifar_op"

* every reference line's current, for the spread of the sixteen
echo "* IREF line currents in uA" > lines.txt
let line = 1e6 * i(vm0)
echo "IREF0 $&line" >> lines.txt
let line = 1e6 * i(vm1)
echo "IREF1 $&line" >> lines.txt
let line = 1e6 * i(vm2)
echo "IREF2 $&line" >> lines.txt
let line = 1e6 * i(vm3)
echo "IREF3 $&line" >> lines.txt
let line = 1e6 * i(vm4)
echo "IREF4 $&line" >> lines.txt
let line = 1e6 * i(vm5)
echo "IREF5 $&line" >> lines.txt
let line = 1e6 * i(vm6)
echo "IREF6 $&line" >> lines.txt
let line = 1e6 * i(vm7)
echo "IREF7 $&line" >> lines.txt
let line = 1e6 * i(vm8)
echo "IREF8 $&line" >> lines.txt
let line = 1e6 * i(vm9)
echo "IREF9 $&line" >> lines.txt
let line = 1e6 * i(vm10)
echo "IREF10 $&line" >> lines.txt
let line = 1e6 * i(vm11)
echo "IREF11 $&line" >> lines.txt
let line = 1e6 * i(vm12)
echo "IREF12 $&line" >> lines.txt
let line = 1e6 * i(vm13)
echo "IREF13 $&line" >> lines.txt
let line = 1e6 * i(vm14)
echo "IREF14 $&line" >> lines.txt
let line = 1e6 * i(vm15)
echo "IREF15 $&line" >> lines.txt

* sixteen cells of base current on each reference line
echo qref: reference lines loaded with 0.34 mA
alter ild05 dc = 0.34e-3
alter ild15 dc = 0.34e-3
alter ild25 dc = 0.34e-3
op
let shift05 = abs(v(vr05) - $vr05_final)
let shift15 = abs(v(vr15) - $vr15_final)
let shift25 = abs(v(vr25) - $vr25_final)
let shift = (shift05 + shift15 + abs(shift05 - shift15)) / 2
let shift = 1e3 * (shift + shift25 + abs(shift - shift25)) / 2
set shift_value = "$&shift"
let icc_loaded = -1e3 * i(vcc)
set icc_loaded_value = "$&icc_loaded"
alter ild05 dc = 0
alter ild15 dc = 0
alter ild25 dc = 0

* 10 mV between QREF VEE and the far cell VEE
echo qref: far cell VEE raised by 10 mV
alter vfar dc = 10e-3
op
let far_pct = 100 * abs(i(vm15) / $ifar_value - 1)
set far_value = "$&far_pct"
alter vfar dc = 0

* VCC ramp over 1 us
echo qref: VCC ramp of 1 us
tran 5n 31u 0 20n
let bad = (abs(v(vr05) - $vr05_final) gt 5e-3) + (abs(v(vr15) - $vr15_final) gt 5e-3)
let bad = bad + (abs(v(vr25) - $vr25_final) gt 5e-3) + (abs(i(vm0) / $iref_final - 1) gt 0.01)
let late = vecmax(time * (bad gt 0)) - 1e-6
let fast = 1e6 * (late + abs(late)) / 2
set fast_value = "$&fast"

* VCC ramp over 1 ms
echo qref: VCC ramp of 1 ms
alter @vcc[pwl] = [ 0 0 1e-3 $vcc_final ]
tran 0.1u 1.03m 0 1u
let bad = (abs(v(vr05) - $vr05_final) gt 5e-3) + (abs(v(vr15) - $vr15_final) gt 5e-3)
let bad = bad + (abs(v(vr25) - $vr25_final) gt 5e-3) + (abs(i(vm0) / $iref_final - 1) gt 0.01)
let late = vecmax(time * (bad gt 0)) - 1e-3
let slow = 1e6 * (late + abs(late)) / 2
set slow_value = "$&slow"

* figures
let start = ($fast_value + $slow_value + abs($fast_value - $slow_value)) / 2
let icc = 1e3 * $icc_value
let iref = 1e6 * $iref_final
echo vr05_v = $vr05_final
echo vr15_v = $vr15_final
echo vr25_v = $vr25_final
echo iref_ua = $&iref
echo iref_far_vee_pct = $far_value
echo start_1us_ramp_us = $fast_value
echo start_1ms_ramp_us = $slow_value
echo ref_shift_max_mv = $shift_value
echo start_us = $&start
* supply current without and with the reference-line load
echo icc_ma = $&icc
echo icc_ma = $icc_loaded_value
.endc

.end
