"""QDEC2 switching points against the references of QREF's own bench"""

import spice
from quad import switching

TOLERANCE_V = 0.025


def test_switching_points_sit_on_qref_references(tmp_path):
    print("running the qref bench at tt")
    qref = spice.run(tmp_path / "qref", spice.bench_body("qref.sp"), "tt", [spice.extracted("QREF")])
    printed = {name: spice.values(qref, f"{name}_v")[0] for name in ("vr05", "vr15", "vr25")}

    print("sweeping the extracted QDEC2 at tt")
    spice.run(tmp_path / "dec", spice.bench_body("dec_dc.sp"), "tt", [spice.extracted(cell) for cell in ("QREF", "QDEC2")])
    sweep = switching.read_sweep(tmp_path / "dec" / "sweep.txt")

    # Each governed transition's midpoint, against the level QREF's bench printed
    for output, governing in switching.GOVERNED.items():
        midpoints = [(ten + ninety) / 2 for ten, ninety in switching.transitions(sweep["q"], sweep[output])]
        assert len(midpoints) == len(governing), f"{output} switches {len(midpoints)} times"
        for name in governing:
            nearest = min(midpoints, key=lambda point: abs(point - printed[name]))
            print(f"{output} switches at {nearest:.4f} V, the qref bench prints {name} = {printed[name]:.4f} V")
            assert abs(nearest - printed[name]) < TOLERANCE_V
