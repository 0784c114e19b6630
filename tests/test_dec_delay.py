"""One QDEC2 delay from dec_tran against a single-step bench measured by ngspice"""

import pytest

import spice
from quad import delay, wave

TOLERANCE = 0.05

# B1 rises at the q = 1 to 2 step, timed by .meas against the operating point's VR15 and VR05
STEP = """
VQ Q 0 PULSE(2.4 2.4 1n 80p 80p 2n 10n)
XDEC VCC 0 Q B1 B0 IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QDEC2
CB1 B1 0 10f
CB0 B0 0 10f
.control
op
let high = v(vr05) - 0.1
let low = v(vr05) - 0.3
let vr05_op = v(vr05)
let vr15_op = v(vr15)
set vr05_op = "$&vr05_op"
set vr15_op = "$&vr15_op"
alter @vq[pulse] = [ $&high $&low 1n 80p 80p 2n 10n ]
tran 1p 2.5n 0 2p
meas tran rising TRIG v(q) VAL=$vr15_op FALL=1 TARG v(b1) VAL=$vr05_op RISE=1
let rising_ps = rising * 1e12
echo step_rising_ps = $&rising_ps
.endc
"""


def test_step_bench_agrees_with_dec_tran(tmp_path):
    references = spice.bench_body("dec_tran.sp").split("* Decoder driven")[0]
    netlists = [spice.extracted("QREF"), spice.extracted("QDEC2")]

    print("running dec_tran at tt")
    spice.run(tmp_path / "sequence", spice.bench_body("dec_tran.sp"), "tt", netlists)
    found = wave.read_transient(tmp_path / "sequence" / "wave.txt", delay.COLUMNS)
    sequence = {name: found[column] for name, column in zip(("q", "b1", "b0", "vr05", "vr15", "vr25"), delay.COLUMNS)}
    sequence["t"] = found["scale"]
    measured = next(ps for ps, name, output, edge in delay.measure(sequence) if name == "q 1 to 2" and output == "B1")

    print("running the single step at tt")
    output = spice.run(tmp_path / "step", references + STEP, "tt", netlists)
    stepped = spice.values(output, "step_rising_ps")[0]
    print(f"B1 rising at q 1 to 2: dec_tran {measured:.1f} ps, single step {stepped:.1f} ps")
    assert measured == pytest.approx(stepped, rel=TOLERANCE)
