"""Loop check against the sent PRBS7 symbols"""

import math
import subprocess
import sys

import pytest

import spice
from quad import loopcheck, prbs
from quad.wave import WaveError

VR05, HIGH, LOW = 2.35, 2.45, 2.25
RATE = 2.0
START_NS = 1.0
COUNT = 64
STEPS = 64
CLEAN = ((0, 15),)

# The run starts a whole number of symbols before symbol 0, so every sampling instant lands on a row
START_SYMBOLS = round(START_NS * RATE)
LAST_STEP = (START_SYMBOLS + COUNT - 1) * STEPS + (loopcheck.PHASES * (loopcheck.MAX_LATENCY + 1) - 1) * STEPS // loopcheck.PHASES


def write_wave(path, delay=3, windows=CLEAN, flip=None, swap=False, stop_step=None):
    """A wave of an ideal receiver that shows each symbol `delay` whole symbols after it is sent.

    Within a symbol's slot, the sixteenths listed in `windows` as (first, last) carry the right bits
    and the rest carry both bits inverted. `flip` inverts b0 of one symbol over its whole slot, and
    `swap` exchanges b1 and b0. The outputs switch between rows, 1/128 of a symbol ahead of each
    sampling phase.
    """
    sent = prbs.symbols(COUNT)
    symbol = 1e-9 / RATE
    stop_step = LAST_STEP + 2 * STEPS if stop_step is None else stop_step
    rows = []
    for step in range(stop_step + 1):
        position = step / STEPS - START_SYMBOLS - delay + 1 / 128
        index = math.floor(position)
        phase = position - index
        bits = [0, 0]
        if 0 <= index < COUNT:
            bits = list(sent[index])
            if index == flip:
                bits[1] ^= 1
            if swap:
                bits.reverse()
            if not any(first / 16 <= phase < (last + 1) / 16 for first, last in windows):
                bits = [1 - bit for bit in bits]
        time = step / STEPS * symbol
        values = [HIGH if bit else LOW for bit in bits] + [VR05]
        rows.append(" ".join(f"{item:.9e}" for value in values for item in (time, value)))
    path.write_text("\n".join(rows) + "\n")
    return path


def checked(path):
    result = loopcheck.check(path, prbs.symbols(COUNT), RATE, START_NS)
    print(f"{path.name}: errors {result.errors}, eye {result.eye_ui} UI, latency {result.latency_symbols} symbols, "
          f"passed {result.passed}")
    return result


def run(path, *extra):
    command = [sys.executable, "-m", "quad.loopcheck", str(path), "--rate", str(RATE), "--start", str(START_NS),
               "--symbols", str(COUNT), *extra]
    done = subprocess.run(command, capture_output=True, text=True, cwd=spice.ROOT)
    print(done.stdout[-400:] + done.stderr)
    return done


def figure(output, name):
    return float(next(line for line in output.splitlines() if line.startswith(f"{name} =")).split("=")[1])


@pytest.mark.parametrize("delay", [0, 3, 8])
def test_clean_wave_passes_at_its_latency(tmp_path, delay):
    result = checked(write_wave(tmp_path / "clean.txt", delay))
    assert result.passed
    assert result.errors == 0
    assert result.eye_ui == 1.0
    assert result.latency_symbols == delay + 7.5 / 16
    assert len(result.phase_errors) == 16 * 9


def test_clean_wave_passes_through_the_cli(tmp_path):
    done = run(write_wave(tmp_path / "clean.txt"))
    assert done.returncode == 0
    assert figure(done.stdout, "errors") == 0
    assert figure(done.stdout, "eye_ui") == 1.0
    assert figure(done.stdout, "latency_symbols") == pytest.approx(3 + 7.5 / 16, abs=1e-4)
    assert figure(done.stdout, "passed") == 1


def test_other_seed_fails_through_the_cli(tmp_path):
    done = run(write_wave(tmp_path / "clean.txt"), "--seed", "0x41")
    assert done.returncode == 0
    assert figure(done.stdout, "eye_ui") == 0
    assert figure(done.stdout, "passed") == 0


def test_one_flipped_bit_fails(tmp_path):
    result = checked(write_wave(tmp_path / "flipped.txt", flip=COUNT // 2))
    assert min(result.phase_errors) > 0
    assert result.errors == 1
    assert result.eye_ui == 0
    assert not result.passed


def test_swapped_bits_fail_at_every_latency(tmp_path):
    result = checked(write_wave(tmp_path / "swapped.txt", swap=True))
    assert min(result.phase_errors) > 0
    assert not result.passed


@pytest.mark.parametrize("windows, eye, passes", [(((4, 10),), 7 / 16, False), (((4, 11),), 8 / 16, True)])
def test_eye_at_the_limit(tmp_path, windows, eye, passes):
    result = checked(write_wave(tmp_path / "eye.txt", windows=windows))
    assert result.eye_ui == eye
    assert result.errors == 0
    assert result.passed == passes


@pytest.mark.parametrize("windows, centre", [(((0, 8), (11, 15)), 4), (((0, 4), (7, 15)), 11)])
def test_wider_of_two_windows_is_taken(tmp_path, windows, centre):
    result = checked(write_wave(tmp_path / "two.txt", windows=windows))
    assert result.eye_ui == 9 / 16
    assert result.latency_symbols == 3 + centre / 16
    assert result.passed


@pytest.mark.parametrize("stop_step, passes", [(LAST_STEP, True), (LAST_STEP - 1, False)])
def test_run_must_reach_the_last_sampling_instant(tmp_path, stop_step, passes):
    path = write_wave(tmp_path / "short.txt", stop_step=stop_step)
    if passes:
        assert checked(path).passed
    else:
        with pytest.raises(WaveError, match="before the last sampling instant"):
            checked(path)


def test_truncated_file_fails(tmp_path):
    done = run(write_wave(tmp_path / "truncated.txt", stop_step=(START_SYMBOLS + COUNT - 2) * STEPS))
    assert done.returncode == 1
    assert "loopcheck: error" in done.stderr
    assert "before the last sampling instant" in done.stderr
    assert "errors =" not in done.stdout


@pytest.mark.parametrize("name", ["garbled.txt", "missing.txt"])
def test_bad_file_fails(name):
    done = run(spice.ROOT / "tests" / "cases" / "loop" / name)
    assert done.returncode == 1
    assert "loopcheck: error" in done.stderr
    assert "errors =" not in done.stdout


@pytest.mark.parametrize("symbols, rate", [([], RATE), (prbs.symbols(8), RATE), (prbs.symbols(COUNT), 0.0)])
def test_bad_arguments_fail(tmp_path, symbols, rate):
    with pytest.raises(loopcheck.LoopError):
        loopcheck.check(tmp_path / "unread.txt", symbols, rate, START_NS)


def test_too_few_symbols_fails_through_the_cli(tmp_path):
    command = [sys.executable, "-m", "quad.loopcheck", str(tmp_path / "unread.txt"), "--rate", "2", "--start", "1",
               "--symbols", "8"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=spice.ROOT)
    print(done.stderr)
    assert done.returncode == 1
    assert "loopcheck: error" in done.stderr
