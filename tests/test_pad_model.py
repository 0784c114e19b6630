"""Lumped pad model against the kit's analog pad netlist"""

import pytest

import spice
from quad import wave

# Both pads side by side, each on its own source, at the tt corner
BODY = """
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt
.include {kit}
.include {lumped}
.global sub!
VSUB sub! 0 0
VIO IOVDD 0 3.3
VDD VDD 0 1.2
VK PK 0 DC 1.65 AC 1
VL PL 0 DC 1.65 AC 1
XKIT 0 VDD 0 IOVDD PK PK_padres sg13g2_IOPadAnalog
XLUMPED PL IOVDD 0 pad_lumped
.control
ac dec 5 10meg 10g
let ckit = -imag(i(vk)) / (2 * pi * real(frequency))
let clumped = -imag(i(vl)) / (2 * pi * real(frequency))
let gkit = -real(i(vk))
let glumped = -real(i(vl))
wrdata ac.txt ckit clumped gkit glumped
dc vk -1 4.3 0.1
let ikit = -i(vk)
wrdata dckit.txt ikit
dc vl -1 4.3 0.1
let ilumped = -i(vl)
wrdata dclumped.txt ilumped
.endc
"""


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    kit = spice.KIT / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
    assert kit.is_file(), f"no kit pad netlist at {kit}"
    body = BODY.format(kit=kit, lumped=spice.ROOT / "benches" / "pad_lumped.spice")
    folder = tmp_path_factory.mktemp("pad")
    print("running the kit pad and the lumped pad at tt")
    spice.run(folder, body, "tt")
    ac = wave.read_columns(folder / "ac.txt", ["ckit", "clumped", "gkit", "glumped"], 16)
    kit = wave.read_columns(folder / "dckit.txt", ["i"], 54)
    lumped = wave.read_columns(folder / "dclumped.txt", ["i"], 54)
    assert kit["scale"] == lumped["scale"]
    return {"ac": list(zip(ac["scale"], ac["ckit"], ac["clumped"], ac["gkit"], ac["glumped"])),
            "dc": list(zip(kit["scale"], kit["i"], lumped["i"]))}


def test_capacitance_within_5_percent(compared):
    for frequency, kit, lumped, _, _ in compared["ac"]:
        print(f"{frequency / 1e9:7.3f} GHz: kit {kit * 1e15:6.1f} fF, lumped {lumped * 1e15:6.1f} fF")
        assert lumped == pytest.approx(kit, rel=0.05)


def test_loss_within_20_percent_over_the_data_band(compared):
    for frequency, _, _, kit, lumped in compared["ac"]:
        if 150e6 <= frequency <= 4e9:
            print(f"{frequency / 1e9:7.3f} GHz: kit {kit * 1e6:7.1f} uS, lumped {lumped * 1e6:7.1f} uS")
            assert lumped == pytest.approx(kit, rel=0.2)


def test_no_current_between_the_rails(compared):
    for volts, kit, lumped in compared["dc"]:
        if -0.05 <= volts <= 3.35:
            assert abs(kit) < 0.1e-6 and abs(lumped) < 0.1e-6, f"{volts:.1f} V: kit {kit:.3g} A, lumped {lumped:.3g} A"


def test_clamps_within_a_factor_of_1_6(compared):
    for volts, kit, lumped in compared["dc"]:
        beyond = max(-volts, volts - 3.3)
        if 0.35 <= beyond <= 1.05:
            print(f"{volts:5.2f} V: kit {kit * 1e3:8.4f} mA, lumped {lumped * 1e3:8.4f} mA")
            assert 1 / 1.6 < lumped / kit < 1.6
