# jq_eclbuf_1 layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from quad.layout import build  # noqa: E402
from quad.rowcell import RowCell, npn_pins  # noqa: E402
from quad.rowplan import npn_row_width, sites_for  # noqa: E402

NAME = "jq_eclbuf_1"

# npn13G2 from left to right: KA, QA, QR, KR, QF
COUNTS = [1, 2, 2, 1, 2]

# Resistor bands: under the npn row 0.35 um over the VSS tie, and over it 0.32 um from the npn's pSD (EXTB.c, 0.31 um)
LOWER = 0.55
UPPER = 9.76
SIDE = 0.4

# M3 line of VK over the base strips
VK_LINE = (4.2, 4.65)


def main():
    cell = RowCell(NAME, sites_for(npn_row_width(COUNTS)))
    box, stack, vias = cell.box, cell.stack, cell.vias
    ka, qa, qr, kr, qf = cell.npn_row(COUNTS)

    ka_base, ka_collector, ka_emitter = npn_pins(ka)
    qa_base, qa_collector, qa_emitter = npn_pins(qa)
    qr_base, qr_collector, qr_emitter = npn_pins(qr)
    kr_base, kr_collector, kr_emitter = npn_pins(kr)
    qf_base, qf_collector, qf_emitter = npn_pins(qf)

    # Tracks under the npn row, and VEE's over it
    vee, vr05, vcc = (cell.tracks(net)[0] for net in ("VEE", "VR05", "VCC"))
    upper_vee = cell.tracks("VEE")[-1]
    bar = vcc.width

    # Place the resistors in the two bands
    rt_vee, rt_t = cell.resistor("rppd", 1.0, 14.0, 1.0, LOWER)
    ra_vk, ra_vcc = cell.resistor("rhigh", 1.0, 1.17, 24.3, LOWER)
    rl_xp, rl_vcc = cell.resistor("rppd", 1.0, 2.8, 27.4, LOWER)
    rb_vk, rb_vee = cell.resistor("rhigh", 0.5, 11.8, SIDE, UPPER)
    rp_vee, rp_x = cell.resistor("rppd", 0.8, 20.9, 13.74, UPPER)

    # Join the tracks: VCC over KA and over QF, VEE between the upper resistors, VR05 under QR's base
    vcc_left, vcc_right, vee_bar, vr05_bar = 3.38, 30.3, 13.06, 18.15
    cell.join("VCC", vcc_left)
    cell.join("VCC", vcc_right)
    cell.join("VEE", vee_bar)
    cell.join("VR05", vr05_bar)

    # Tie KA's collector to the left VCC bar
    stack("M1", "M4", vcc_left, ka_collector.bottom, vcc_left + bar, ka_collector.top)

    # Tie QF's collector and RL to the right VCC bar, which reaches down to RL
    stack("M1", "M4", vcc_right, qf_collector.bottom, vcc_right + bar, qf_collector.top)
    stack("M1", "M4", rl_vcc.left, rl_vcc.bottom, rl_vcc.right, rl_vcc.top)
    box("M4", vcc_right, rl_vcc.bottom, vcc_right + bar, vcc.low)

    # Bring RA's VCC head up to the lower VCC track
    box("M2", ra_vcc.left - 0.15, ra_vcc.bottom, ra_vcc.right + 0.15, vcc.high - 0.08)
    vias("M1", ra_vcc.left, ra_vcc.bottom, ra_vcc.right, ra_vcc.top)
    stack("M2", "M4", ra_vcc.left - 0.15, vcc.low + 0.08, ra_vcc.right + 0.15, vcc.high - 0.08)
    vias("M4", ra_vcc.left - 0.15, vcc.low + 0.08, ra_vcc.right + 0.15, vcc.high - 0.08)

    # Join the emitters of QA and QR into T, and take T down to RT
    box("M2", qa_emitter.right, qa_emitter.bottom, qr_emitter.left, qr_emitter.top)
    t_left = rt_t.left
    box("M2", t_left, rt_t.bottom, t_left + 0.44, qr_emitter.top)
    vias("M1", rt_t.left, rt_t.bottom, rt_t.right, rt_t.top)

    # Take RT's VEE head into the lower VEE track, on a wider landing for two cuts
    box("M1", 0.7, rt_vee.bottom, rt_vee.right, rt_vee.top)
    stack("M1", "M4", 0.7, rt_vee.bottom, rt_vee.right, vee.high - 0.05)
    vias("M4", 0.7, rt_vee.bottom, rt_vee.right, vee.high - 0.05)

    # Join the VEE heads of RB and RP and stack them onto the VEE bar, as tall as RP's head for its current
    box("M1", rb_vee.left, rp_vee.bottom, rp_vee.right, rp_vee.top)
    stack("M1", "M4", vee_bar, rp_vee.bottom, vee_bar + bar, rp_vee.top)
    box("M4", vee_bar, upper_vee.high, vee_bar + bar, rp_vee.top)

    # Collector of QA to the emitter of KA, over the shared ring
    riser = ka_emitter.right + 0.23
    vias("M1", qa_collector.left, qa_collector.bottom, qa_collector.right, qa_collector.top)
    box("M2", riser, qa_collector.bottom, qa_collector.right, qa_collector.top)
    box("M2", riser, ka_emitter.bottom, riser + 0.55, qa_collector.top)
    box("M2", ka_emitter.right, ka_emitter.bottom, riser + 0.55, ka_emitter.top)

    # Collector of QR to the emitter of KR
    riser = kr_emitter.left - 0.875
    vias("M1", qr_collector.left, qr_collector.bottom, qr_collector.right, qr_collector.top)
    box("M2", qr_collector.left, qr_collector.bottom, riser + 0.5, qr_collector.top)
    box("M2", riser, kr_emitter.bottom, riser + 0.5, qr_collector.top)
    box("M2", riser, kr_emitter.bottom, kr_emitter.right, kr_emitter.top)

    # XP: KR's collector, RL and QF's base
    xp = rl_xp.left
    vias("M1", kr_collector.left, kr_collector.bottom, kr_collector.right, kr_collector.top)
    box("M2", kr_collector.left, kr_collector.bottom, xp + 0.44, qf_collector.top)
    box("M2", xp, rl_xp.bottom, xp + 0.44, qf_collector.top)
    vias("M1", rl_xp.left, rl_xp.bottom, rl_xp.right, rl_xp.top)
    cell.base_pad(qf, xp, qf_base.left + 1.1)

    # VK: both cascode bases, RA and RB on one M3 line over the base strips
    box("M3", rb_vk.left, VK_LINE[0], kr_base.right, VK_LINE[1])
    for device, base in ((ka, ka_base), (kr, kr_base)):
        cell.base_pad(device)
        vias("M2", base.left, base.bottom, base.right, base.top)
    box("M2", ra_vk.left, ra_vk.bottom, ra_vk.right, kr_base.bottom + 0.1)
    vias("M1", ra_vk.left, ra_vk.bottom, ra_vk.right, ra_vk.top)
    box("M2", rb_vk.left, VK_LINE[0], rb_vk.right, rb_vk.top)
    vias("M1", rb_vk.left, rb_vk.bottom, rb_vk.right, rb_vk.top)
    vias("M2", rb_vk.left, VK_LINE[0], rb_vk.right, VK_LINE[1])

    # VR05: QR's base down to the lower VR05 track, where the bar stands
    cell.base_pad(qr, vr05_bar - 0.25, vr05_bar + 0.55)
    box("M2", vr05_bar, vr05.low, vr05_bar + vr05.width, qr_base.bottom)
    stack("M2", "M3", vr05_bar - 0.25, vr05.low, vr05_bar + 0.55, vr05.high)
    vias("M3", vr05_bar, vr05.low, vr05_bar + vr05.width, vr05.high)

    # X: QF's emitter to RP along the right side, on a landing wide enough for two cuts
    landing = rp_x.right + 0.5
    x_riser = landing - 0.8
    box("M1", rp_x.left, rp_x.bottom, landing, rp_x.top)
    vias("M1", rp_x.left, rp_x.bottom, landing, rp_x.top)
    box("M2", qf_emitter.right, qf_emitter.bottom, landing, qf_emitter.top)
    box("M2", x_riser, qf_emitter.bottom, landing, rp_x.top)
    cell.pin("X", "M2", x_riser, qf_emitter.top, landing, rp_x.bottom)

    # A: QA's base with a stub into the lower row
    stub = (qa_base.left + qa_base.right) / 2 - 0.22
    pad = cell.base_pad(qa, stub - 0.3, stub + 0.74)
    cell.pin("A", "M2", stub, 2.3, stub + 0.44, pad.top)

    cell.write(globals().get("out", f"build/gds/{NAME}.gds"))


build(main)
