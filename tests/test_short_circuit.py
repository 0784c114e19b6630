"""Follower current with the line shorted to VEE"""

import pytest

import spice

EMITTERS = 16
LIMIT_A = 3e-3


def emitter_current(tmp_path, corner):
    body = (spice.ROOT / "tests" / "cases" / "short_circuit.sp").read_text().replace("$ROOT", str(spice.ROOT))
    output = spice.run(tmp_path, "\n".join(body.splitlines()[1:]), corner, [spice.extracted("QTERM")])
    collectors = spice.values(output, "@q.xfollow.xfollowa.qnpn13g2[ic]") + spice.values(output, "@q.xfollow.xfollowb.qnpn13g2[ic]")
    line = spice.values(output, "i(vshort)")[0]
    print(f"{corner}: {line * 1e3:.1f} mA into the short, {sum(collectors) / EMITTERS * 1e3:.2f} mA an emitter")
    return sum(collectors) / EMITTERS, line


@pytest.mark.xfail(strict=True, reason="listed as junctionquad:case:4 in signoff/pending: QTERM alone cannot limit the short-circuit current")
def test_short_circuit_keeps_emitter_limit(tmp_path):
    per_emitter, _ = emitter_current(tmp_path, "ff")
    assert per_emitter <= LIMIT_A
