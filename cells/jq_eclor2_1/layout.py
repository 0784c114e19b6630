# jq_eclor2_1 layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from quad.layout import build  # noqa: E402
from quad.rowcell import RESISTOR_END, RowCell, npn_pins  # noqa: E402
from quad.rowplan import npn_row_width, sites_for  # noqa: E402

NAME = "jq_eclor2_1"

# npn13G2 from left to right: QFY, KN, QA, QB, QR, KR, QFX
COUNTS = [2, 1, 2, 2, 3, 1, 2]

# Resistor bands: under the npn row 0.35 um over the VSS tie, and over it 0.32 um from the npn's pSD (EXTB.c, 0.31 um)
LOWER = 0.55
UPPER = 9.76
SIDE = 0.4

# M3 line of VK over the base strips
VK_LINE = (4.2, 4.65)


def main():
    cell = RowCell(NAME, sites_for(npn_row_width(COUNTS)))
    box, stack, vias = cell.box, cell.stack, cell.vias
    qfy, kn, qa, qb, qr, kr, qfx = cell.npn_row(COUNTS)
    qfy_base, qfy_collector, qfy_emitter = npn_pins(qfy)
    kn_base, kn_collector, kn_emitter = npn_pins(kn)
    qa_base, qa_collector, qa_emitter = npn_pins(qa)
    qb_base, qb_collector, qb_emitter = npn_pins(qb)
    qr_base, qr_collector, qr_emitter = npn_pins(qr)
    kr_base, kr_collector, kr_emitter = npn_pins(kr)
    qfx_base, qfx_collector, qfx_emitter = npn_pins(qfx)

    # Tracks under the npn row, and VEE's over it
    vee, vr05, vcc = (cell.tracks(net)[0] for net in ("VEE", "VR05", "VCC"))
    upper_vee = cell.tracks("VEE")[-1]
    bar = vcc.width

    # Place the resistors in the two bands
    ry_vcc, ry_yp = cell.resistor("rppd", 1.0, 2.8, 4.76, LOWER)
    ra_vcc, ra_vk = cell.resistor("rhigh", 1.0, 1.17, 9.2, LOWER)
    rt_vee, rt_t = cell.resistor("rppd", 1.0, 14.0, 14.56, LOWER)
    rb_vee, rb_vk = cell.resistor("rhigh", 0.5, 11.8, 30.3, LOWER)
    rx_xp, rx_vcc = cell.resistor("rppd", 1.0, 2.8, 44.82, LOWER)
    pull_down = 20.9
    rpy_y, rpy_vee = cell.resistor("rppd", 0.8, pull_down, SIDE + 0.2, UPPER)
    rpx_left = cell.width - SIDE - 0.2 - (pull_down + 2 * RESISTOR_END)
    rpx_vee, rpx_x = cell.resistor("rppd", 0.8, pull_down, rpx_left, UPPER)

    # Join the tracks: VCC over both followers, VEE over RB's head, VR05 under QR's base
    vcc_left, vcc_right, vee_bar, vr05_bar = 4.4, 48.0, rb_vee.left, 34.0
    cell.join("VCC", vcc_left)
    cell.join("VCC", vcc_right)
    cell.join("VEE", vee_bar)
    cell.join("VR05", vr05_bar)

    # Tie the followers' collectors and RY and RX to the VCC bars, which reach down to the resistors
    for left, collector, head in ((vcc_left, qfy_collector, ry_vcc), (vcc_right, qfx_collector, rx_vcc)):
        stack("M1", "M4", left, collector.bottom, left + bar, collector.top)
        stack("M1", "M4", head.left, head.bottom, head.right, head.top)
        box("M4", left, head.bottom, left + bar, vcc.low)

    # Bring RA's VCC head up to the lower VCC track
    box("M2", ra_vcc.left - 0.15, ra_vcc.bottom, ra_vcc.right + 0.15, vcc.high - 0.08)
    vias("M1", ra_vcc.left, ra_vcc.bottom, ra_vcc.right, ra_vcc.top)
    stack("M2", "M4", ra_vcc.left - 0.15, vcc.low + 0.08, ra_vcc.right + 0.15, vcc.high - 0.08)
    vias("M4", ra_vcc.left - 0.15, vcc.low + 0.08, ra_vcc.right + 0.15, vcc.high - 0.08)

    # Join the emitters of QA, QB and QR into T, and take T down to RT
    box("M2", qa_emitter.left, qa_emitter.bottom, qr_emitter.right, qr_emitter.top)
    box("M2", rt_t.left, rt_t.bottom, rt_t.left + 0.44, qr_emitter.top)
    vias("M1", rt_t.left, rt_t.bottom, rt_t.right, rt_t.top)

    # Take RT's and RB's VEE heads into the lower VEE track, RT's on a wider landing for two cuts
    landing = rt_vee.left - 0.48
    box("M1", landing, rt_vee.bottom, rt_vee.right, rt_vee.top)
    stack("M1", "M4", landing, rt_vee.bottom, rt_vee.right, vee.high - 0.05)
    vias("M4", landing, rt_vee.bottom, rt_vee.right, vee.high - 0.05)
    stack("M1", "M4", rb_vee.left - 0.3, rb_vee.bottom, rb_vee.right, rb_vee.top)

    # RPX's VEE head onto the VEE bar, which reaches up to it
    box("M1", vee_bar, rpx_vee.bottom, rpx_vee.right, rpx_vee.top)
    stack("M1", "M4", vee_bar, rpx_vee.bottom, vee_bar + bar, rpx_vee.top)
    box("M4", vee_bar, upper_vee.high, vee_bar + bar, rpx_vee.top)

    # RPY's VEE head down to the upper VEE track over the npn row, on a landing wide enough for two cuts
    drop = (rpy_vee.left, rpy_vee.right + 0.5)
    box("M1", drop[0], rpy_vee.bottom, drop[1], rpy_vee.top)
    box("M2", drop[0], upper_vee.low + 0.08, drop[1], rpy_vee.top)
    vias("M1", drop[0], rpy_vee.bottom, drop[1], rpy_vee.top)
    stack("M2", "M4", drop[0], upper_vee.low + 0.08, drop[1], upper_vee.high - 0.06)
    vias("M4", drop[0], upper_vee.low + 0.08, drop[1], upper_vee.high - 0.06)

    # Collectors of QA and QB to the emitter of KN
    riser = kn_emitter.right + 0.275
    for collector in (qa_collector, qb_collector):
        vias("M1", collector.left, collector.bottom, collector.right, collector.top)
    box("M2", riser, qa_collector.bottom, qb_collector.right, qa_collector.top)
    box("M2", riser, kn_emitter.bottom, riser + 0.5, qa_collector.top)
    box("M2", kn_emitter.right, kn_emitter.bottom, riser + 0.5, kn_emitter.top)

    # Collector of QR to the emitter of KR
    riser = kr_emitter.left - 0.875
    vias("M1", qr_collector.left, qr_collector.bottom, qr_collector.right, qr_collector.top)
    box("M2", qr_collector.left, qr_collector.bottom, riser + 0.5, qr_collector.top)
    box("M2", riser, kr_emitter.bottom, riser + 0.5, qr_collector.top)
    box("M2", riser, kr_emitter.bottom, kr_emitter.left, kr_emitter.top)

    # YP: KN's collector, RY and QFY's base
    yp = ry_yp.right - 0.44
    vias("M1", kn_collector.left, kn_collector.bottom, kn_collector.right, kn_collector.top)
    box("M2", yp, kn_collector.bottom, kn_collector.right, qa_collector.top)
    box("M2", yp, ry_yp.bottom, yp + 0.44, qa_collector.top)
    vias("M1", ry_yp.left, ry_yp.bottom, ry_yp.right, ry_yp.top)
    cell.base_pad(qfy, qfy_base.right - 1.1, yp + 0.44)

    # XP: KR's collector, RX and QFX's base
    xp = rx_xp.left
    vias("M1", kr_collector.left, kr_collector.bottom, kr_collector.right, kr_collector.top)
    box("M2", kr_collector.left, kr_collector.bottom, xp + 0.44, qfx_collector.top)
    box("M2", xp, rx_xp.bottom, xp + 0.44, qfx_collector.top)
    vias("M1", rx_xp.left, rx_xp.bottom, rx_xp.right, rx_xp.top)
    cell.base_pad(qfx, xp, qfx_base.left + 1.1)

    # VK: both cascode bases, RA and RB on one M3 line over the base strips
    box("M3", kn_base.left, VK_LINE[0], kr_base.right, VK_LINE[1])
    for device, base in ((kn, kn_base), (kr, kr_base)):
        cell.base_pad(device)
        vias("M2", base.left, base.bottom, base.right, base.top)
    for head, base in ((ra_vk, kn_base), (rb_vk, kr_base)):
        box("M2", head.left, head.bottom, head.right, base.bottom + 0.1)
        vias("M1", head.left, head.bottom, head.right, head.top)

    # VR05: QR's base down to the lower VR05 track, where the bar stands
    cell.base_pad(qr, vr05_bar - 0.25, vr05_bar + 0.55)
    box("M2", vr05_bar, vr05.low, vr05_bar + vr05.width, qr_base.bottom)
    stack("M2", "M3", vr05_bar - 0.25, vr05.low, vr05_bar + 0.55, vr05.high)
    vias("M3", vr05_bar, vr05.low, vr05_bar + vr05.width, vr05.high)

    # Y and X: the followers' emitters to RPY and RPX along the sides, on landings wide enough for two cuts
    y_riser = rpy_y.left - 0.5
    box("M1", y_riser, rpy_y.bottom, rpy_y.right, rpy_y.top)
    vias("M1", y_riser, rpy_y.bottom, rpy_y.right, rpy_y.top)
    box("M2", y_riser, qfy_emitter.bottom, qfy_emitter.left, qfy_emitter.top)
    box("M2", y_riser, qfy_emitter.bottom, y_riser + 0.8, rpy_y.top)
    cell.pin("Y", "M2", y_riser, qfy_emitter.top, y_riser + 0.8, rpy_y.bottom)
    landing = rpx_x.right + 0.5
    x_riser = landing - 0.8
    box("M1", rpx_x.left, rpx_x.bottom, landing, rpx_x.top)
    vias("M1", rpx_x.left, rpx_x.bottom, landing, rpx_x.top)
    box("M2", qfx_emitter.right, qfx_emitter.bottom, landing, qfx_emitter.top)
    box("M2", x_riser, qfx_emitter.bottom, landing, rpx_x.top)
    cell.pin("X", "M2", x_riser, qfx_emitter.top, landing, rpx_x.bottom)

    # A and B: the input bases with stubs into the lower row
    for name, device, base in (("A", qa, qa_base), ("B", qb, qb_base)):
        stub = (base.left + base.right) / 2 - 0.22
        pad = cell.base_pad(device, stub - 0.3, stub + 0.74)
        cell.pin(name, "M2", stub, 2.3, stub + 0.44, pad.top)

    cell.write(globals().get("out", f"build/gds/{NAME}.gds"))


build(main)
