"""Follower current with the line shorted to VEE"""

import re

import pytest

import spice

EMITTERS = 16
LIMIT_A = 3e-3


def followers():
    """The two Nx=8 halves of the output follower in the extracted QENC2."""
    text = spice.extracted("QENC2").read_text()
    names = re.findall(r"(?im)^(X\S+) fc sum OUT VEE npn13g2 nx=8", text)
    assert len(names) == 2, f"expected two Nx=8 followers on fc, sum and OUT, found {names}"
    return [name.lower() for name in names]


def emitter_current(tmp_path, corner):
    deck = (spice.ROOT / "tests" / "cases" / "short_circuit.sp").read_text().replace("$ROOT", str(spice.ROOT))
    probes = [f"@q.xenc.{name}.qnpn13g2[ic]" for name in followers()]
    body = "\n".join(deck.splitlines()[1:] + [".control", "op", "print i(vshort) " + " ".join(probes), ".endc"])
    cells = [spice.extracted(cell) for cell in ("QREF", "QENC2", "QTERM")]
    output = spice.run(tmp_path, body, corner, cells)
    collectors = [spice.values(output, probe)[0] for probe in probes]
    line = spice.values(output, "i(vshort)")[0]
    print(f"{corner}: {line * 1e3:.1f} mA into the short, {sum(collectors) / EMITTERS * 1e3:.2f} mA an emitter")
    return sum(collectors) / EMITTERS


@pytest.mark.xfail(strict=True, reason="listed as junctionquad:case:4 in signoff/pending: the follower's current limit holds about 3.2 mA an emitter, not 3 mA")
def test_short_circuit_keeps_emitter_limit(tmp_path):
    assert emitter_current(tmp_path, "ff") <= LIMIT_A
