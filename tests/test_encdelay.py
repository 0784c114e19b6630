"""QENC2 delay measurement over the 12 level transitions"""

import subprocess
import sys

import pytest

import spice
from quad import delay, encdelay, wave

VR05 = 2.35
EDGE_PS = 80.0
PAD_EDGE_PS = 20.0
STEP_PS = 2.0


def ramp(time, start, width, low, high):
    if time <= start:
        return low
    if time >= start + width:
        return high
    return low + (high - low) * (time - start) / width


def pad_level(q):
    return VR05 + 0.1 - 0.2 * q


def write_wave(path, rise_ps, fall_ps, late=None, wrong_level=None, sequence=delay.SEQUENCE, stop_ns=13.0):
    """An ideal encoder: the pad moves a set delay after the bits cross VR05.

    `late` = (transition index, extra ps) delays one transition more, `wrong_level` = (index, volts)
    moves the pad off its level from that transition on.
    """
    rows = []
    for step in range(int(stop_ns * 1e3 / STEP_PS) + 1):
        time = step * STEP_PS
        bits = list(delay.TABLE[sequence[0]])
        pad = pad_level(sequence[0])
        for index, (before, after) in enumerate(zip(sequence, sequence[1:])):
            start = (delay.START_NS + index * delay.HOLD_NS) * 1e3
            for position in range(2):
                old, new = delay.TABLE[before][position], delay.TABLE[after][position]
                if time > start:
                    bits[position] = ramp(time, start, EDGE_PS, old, new)
            extra = late[1] if late and late[0] == index else 0.0
            edge = rise_ps if pad_level(after) > pad_level(before) else fall_ps
            centre = start + EDGE_PS / 2 + edge + extra
            shift = wrong_level[1] if wrong_level and index >= wrong_level[0] else 0.0
            if time > centre - PAD_EDGE_PS / 2:
                pad = ramp(time, centre - PAD_EDGE_PS / 2, PAD_EDGE_PS, pad_level(before) + shift, pad_level(after) + shift)
        values = [VR05 - 0.1 + 0.2 * bits[0], VR05 - 0.1 + 0.2 * bits[1], pad, VR05]
        rows.append(" ".join(f"{item:.9e}" for value in values for item in (time * 1e-12, value)))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path):
    done = subprocess.run([sys.executable, "-m", "quad.encdelay", str(path)], capture_output=True, text=True,
                          cwd=spice.ROOT)
    print(done.stdout[-400:] + done.stderr)
    return done


def figure(output, name):
    return float(next(line for line in output.splitlines() if line.startswith(f"{name} =")).split("=")[1])


@pytest.mark.parametrize("rise, fall", [(40.0, 60.0), (60.0, 40.0)])
def test_worst_edge_in_either_order(tmp_path, rise, fall):
    done = run(write_wave(tmp_path / "wave.txt", rise, fall))
    assert done.returncode == 0
    assert figure(done.stdout, "delay_max_ps") == pytest.approx(60.0, abs=0.5)
    assert figure(done.stdout, "rise_max_ps") == pytest.approx(rise, abs=0.5)
    assert figure(done.stdout, "fall_max_ps") == pytest.approx(fall, abs=0.5)


@pytest.mark.parametrize("index", [0, 11])
def test_one_late_transition_sets_the_worst(tmp_path, index):
    done = run(write_wave(tmp_path / "wave.txt", 40.0, 40.0, late=(index, 60.0)))
    assert figure(done.stdout, "delay_max_ps") == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("shift, passes", [(0.045, True), (0.055, False), (-0.055, False)])
def test_pad_just_past_its_level_tolerance_fails(tmp_path, shift, passes):
    done = run(write_wave(tmp_path / "wave.txt", 40.0, 40.0, wrong_level=(3, shift)))
    assert (done.returncode == 0) == passes
    if not passes:
        assert "the pad stands" in done.stderr or "on no level" in done.stderr


def test_other_sequence_fails(tmp_path):
    swapped = (0, 2, 0, 1) + delay.SEQUENCE[4:]
    done = run(write_wave(tmp_path / "wave.txt", 40.0, 40.0, sequence=swapped))
    assert done.returncode == 1
    assert "the sequence gives" in done.stderr


def test_run_cut_short_fails(tmp_path):
    done = run(write_wave(tmp_path / "wave.txt", 40.0, 40.0, stop_ns=12.5))
    assert done.returncode == 1
    assert "before the last level" in done.stderr


@pytest.mark.parametrize("name", ["garbled.txt", "missing.txt"])
def test_bad_file_fails(name):
    done = run(spice.ROOT / "tests" / "cases" / "encdelay" / name)
    assert done.returncode == 1
    assert "encdelay: error" in done.stderr
    assert "delay_max_ps" not in done.stdout


# q from 2 to 1 with the kit's pad netlist, timed by .meas from the bits' crossing to the pad's mid-level
STEP = """
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt
.include {kit}
.global sub!
VSUB sub! 0 0
VDD VDD 0 1.2
VP1 P1 0 PULSE(0.1 -0.1 1n 80p 80p 2n 10n)
VP0 P0 0 PULSE(-0.1 0.1 1n 80p 80p 2n 10n)
BB1 B1 0 V = V(VR05) + V(P1)
BB0 B0 0 V = V(VR05) + V(P0)
XENC VCC 0 B1 B0 LINE IREF0 VR05 VR15 VR25 IREF0 IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7
+ IREF8 IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 QENC2
XTERM LINE PAD VCC 0 QTERM
XPAD 0 VDD 0 VCC PAD PAD_res sg13g2_IOPadAnalog
.control
option klu
tran 1p 2.5n 0 2p
meas tran vr05_op FIND v(vr05) AT=0.9n
meas tran before FIND v(pad) AT=0.9n
meas tran after FIND v(pad) AT=2.4n
let middle = (before + after) / 2
meas tran rising TRIG v(b1) VAL=$&vr05_op FALL=1 TARG v(pad) VAL=$&middle RISE=1
let rising_ps = rising * 1e12
echo step_rising_ps = $&rising_ps
.endc
"""


def test_step_bench_agrees_with_enc_tran(tmp_path):
    references = spice.bench_body("enc_tran.sp").split("* Bits 0.1 V")[0]
    netlists = [spice.extracted("QREF"), spice.extracted("QENC2"), spice.extracted("QTERM")]

    print("running enc_tran at tt")
    spice.run(tmp_path / "sequence", spice.bench_body("enc_tran.sp"), "tt", netlists)
    found = wave.read_transient(tmp_path / "sequence" / "wave.txt", encdelay.COLUMNS)
    sequence = {name: found[column] for name, column in zip(encdelay.NAMES, encdelay.COLUMNS)}
    sequence["t"] = found["scale"]
    measured = next(ps for ps, name, edge in encdelay.measure(sequence) if name == "q 2 to 1")

    print("running the single step with the kit's pad at tt")
    kit = spice.KIT / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
    output = spice.run(tmp_path / "step", references + STEP.format(kit=kit), "tt", netlists)
    stepped = spice.values(output, "step_rising_ps")[0]
    print(f"pad rising at q 2 to 1: enc_tran {measured:.1f} ps, single step {stepped:.1f} ps")
    assert measured == pytest.approx(stepped, rel=0.1)
