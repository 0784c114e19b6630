ECL row cells
=============

jq_eclbuf_1 and jq_eclor2_1 are ECL gates for the kit's 3.78 um standard-cell rows. Each compares its inputs with VR05 in a current switch, restores the result on a collector load and drives its outputs through emitter followers, so a gate regenerates the binary ECL levels (VR05 plus and minus 0.1 V) that QDEC2 and the other row cells read. Both cells need only VCC, VEE and VR05. VDD and VSS are the kit's Metal1 rails, and VSS is also the substrate of every device.

Both cells are drawn in xschem (cells/jq_eclbuf_1, cells/jq_eclor2_1) and laid out on the row template (see the Row template document). Each table gives the pre-layout figure, from the schematic netlist, beside the post-layout one, from the extracted netlist in the sign-off run ``signoff run signoff/rowcells.toml`` of 2026-12-21, which ended in SIGNOFF OPEN. The post-layout delays at ss and the wiring capacitance come from the sign-off run in CI of commit 136dc76 on 2026-12-24, on the layout with the npn rows at their present height (see the Row template document). That run, which also ended in SIGNOFF OPEN, gave the same swing, margin and OR current at tt and ss, the same margin at hot and cold and the same delays at tt as the run of 2026-12-21.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - jq_eclbuf_1
     - jq_eclor2_1
     - Direction
   * - A, B
     - A
     - A and B
     - ECL input
   * - X
     - A
     - A OR B
     - ECL output
   * - Y
     -
     - NOT (A OR B)
     - ECL output
   * - VR05
     - threshold from QREF
     - threshold from QREF
     - reference, base current only
   * - VCC, VEE
     - ECL supply
     - ECL supply
     - supply
   * - VDD, VSS
     - Metal1 rails, VSS is the substrate
     - Metal1 rails, VSS is the substrate
     - supply

The port order of both netlists and Verilog models is the order above: A, (B), X, (Y), VR05, VCC, VEE, VDD, VSS. The Verilog models (cells/CELL/CELL.v) treat A, B, X and Y as ordinary logic pins and the rest as inout.

Circuit
-------

Each input transistor and the reference transistor QR sit on one resistor tail RT. A cascode over each of them (KA and KR in the buffer, KN and KR in the OR) holds the switch collectors a VBE under VK, so an input transistor that is off sees about one VBE of Vce instead of the two VBE and more that a plain pair sees in a chain of gates. VK is a fixed share of VCC, about 0.16 V under it, from two rhigh resistors. XP, the load node of the QR side, drives the output X through a follower. In the OR, the two input transistors share one collector node and one cascode, and their load node YP drives Y.

.. list-table:: Devices (schematic names; a part's devices take the instance name as a suffix)
   :header-rows: 1

   * - Device
     - jq_eclbuf_1
     - jq_eclor2_1
     - Purpose
   * - QA, QB
     - QA, npn13G2 Nx = 2
     - QA and QB, Nx = 2
     - input transistors
   * - QR
     - Nx = 2
     - Nx = 3
     - reference transistor, base on VR05
   * - KA, KN, KR
     - KA and KR, Nx = 1
     - KN and KR, Nx = 1
     - cascodes, bases on VK
   * - QF (in XF, XFX, XFY)
     - one, Nx = 2
     - two, Nx = 2
     - output followers, collectors on VCC
   * - RT
     - rppd w 1 um, l 14 um (3.69 kOhm)
     - the same
     - tail to VEE
   * - RL, RX, RY
     - RL, rppd w 1 um, l 2.8 um (794 Ohm)
     - RX and RY, the same
     - collector loads from VCC
   * - RP (in each follower part)
     - rppd w 0.8 um, l 20.9 um (6.83 kOhm)
     - the same, one a follower
     - follower pull-down to VEE
   * - RA, RB (in XK)
     - rhigh w 1 um, l 1.17 um (1.82 kOhm), and w 0.5 um, l 11.8 um (35.2 kOhm)
     - the same
     - VK divider between VCC and VEE
   * - npn13G2 in all
     - 5
     - 7
     -

The buffer's input side needs no load, so KA's collector goes straight to VCC. The OR needs its NOR output, so it has a second load, a second follower and one cascode over both inputs, seven npn13G2 in all. Every npn13G2 and rppd body is on VSS.

Three choices set the levels, and they only make sense together:

- The followers run below JF, about 0.18 mA an emitter at tt against the 0.5 mA of QREF's replica, so their VBE is some 35 mV lower at tt (55 mV at ss) and the high level stands that much above VR05 + 0.1 V. The offset grows with temperature, as the leakage of a switch driven 80 mV from VR05 does, which lets a gate restore a weak high at 125 °C. A follower at JF settles a chain of plain gates near 84 mV (design review R20).
- The load drop is larger than 0.2 V (about 0.31 V at tt and 0.27 V at ss), so the low level restores too.
- QR of the OR has three emitters against two in each input transistor. This puts its threshold VT ln 1.5 above VR05, so two inputs 80 mV under VR05 leak no more of the tail into YP than QR leaks into XP with one input 80 mV over VR05.

The tail is a resistor, so its current follows VCC - 2 VBE - 0.1 V: about 0.44 mA at tt, 0.36 mA at ss and 0.62 mA at hot. The swing follows it. A gate's levels in a chain therefore sit at about +130 mV and -190 mV around VR05 at tt and +150 mV and -120 mV at ss, not at the nominal 0.1 V. See the hot corner below for what this costs.

Layout
------

Each cell is three rows high, with its npn13G2 devices side by side in the middle row and its resistors lying along the rows under and over them. No resistor is bent, so the schematics are as drawn before the layout.

.. list-table:: Cell sizes
   :header-rows: 1

   * - Cell
     - Sites
     - Width
     - Height
     - npn13G2 from left to right (emitters)
   * - jq_eclbuf_1
     - 77
     - 36.96 um
     - 11.34 um
     - KA (1), QA (2), QR (2), KR (1), QF (2)
   * - jq_eclor2_1
     - 112
     - 53.76 um
     - 11.34 um
     - QFY (2), KN (1), QA (2), QB (2), QR (3), KR (1), QFX (2)

The npn13G2 row sets the width. Each TRANS keeps 1.45 um from the sides, as the row template requires, and two neighbours share one substrate ring, which puts their TRANS 0.9 um apart. That needs 36.55 um for the buffer and 53.70 um for the OR, and each cell is the next whole number of sites. A cell with the rings apart, their pSD just touching, would be 0.9 um wider at every pair, 84 and 124 sites.

The resistors fit in two bands along the rows, so they add no width:

- Under the npn row, their EXTBlock runs from 0.55 um, 0.35 um over the VSS tie, to 1.95 um, 0.38 um under the npn13G2's pSD (EXTB.c asks for 0.31 um). Every resistor 1 um wide stands here (RT, the loads, RA) and, in the OR, RB.
- Over the npn row, their EXTBlock starts at 9.76 um, 0.32 um over the npn13G2's pSD, and a resistor up to 0.8 um wide keeps its poly and pSD under the NWell that the VDD rail at 11.34 um carries from 10.95 um. The follower pull-downs stand here and, in the buffer, RB.

.. list-table:: Wiring
   :header-rows: 1

   * - Net
     - Where
   * - A, B
     - Metal2 stub from the input transistor's base into the lower row
   * - X, Y
     - Metal2 riser from the follower's emitter to its pull-down in the upper band, beside the cell's side
   * - T
     - the switch's emitters joined on Metal2, and a Metal2 riser down to RT
   * - VK
     - Metal3 line over the base strips, from both cascode bases to RA and RB
   * - VCC
     - Metal4 bars over the followers' collectors (and KA's in the buffer), which also reach the loads' heads
   * - VEE
     - Metal4 bar beside the pull-downs' heads, and the heads in the lower band stacked onto the lower VEE track
   * - VR05
     - Metal4 bar under QR's base, from the lower VR05 track

Every resistor head that carries more than 0.4 mA (the tail, the loads and the pull-downs) has at least two Via1 cuts. The wiring capacitance that the sign-off run extracted is 94.9 fF for the buffer and 138.4 fF for the OR, most of it between the tracks. The signal nets carry little of it: 2.9 fF on X and Y and 1.3 fF on A and B.

Levels and current
------------------

The bench row_dc drives each input 80 mV from VR05, the weakest level that the specification allows, and also runs chains of four gates from that drive: buffers, ORs through X and NORs through Y, each OR with B held 80 mV under VR05. Every output, inside a chain too, drives four ECL inputs (A of jq_eclbuf_1). The swing is the least high level of an output minus its greatest low level, and the margin is the distance of every level from VR05 on its own side. The current is the VCC current of one cell in its worst input state.

.. list-table:: row_dc, schematic / extracted (schematic: ``signoff sim`` with ``--schematic`` of 2026-12-21; extracted: the sign-off run, which runs row_dc at tt, ss, hot and cold)
   :header-rows: 1

   * - Corner
     - Least swing
     - Least margin
     - VCC current, buffer
     - VCC current, OR
   * - tt (3.3 V, 25 °C)
     - 277.7 / 277.7 mV
     - 107.4 / 107.4 mV (X of the OR, A low, B 80 mV high)
     - 0.889 / 0.889 mA
     - 1.214 / 1.214 mA
   * - ss (3.0 V, 125 °C)
     - 206.2 / 206.2 mV
     - 97.6 / 97.6 mV (X of the OR, both inputs 80 mV low)
     - 0.737 / 0.737 mA
     - 1.008 / 1.008 mA
   * - ff (3.6 V, -40 °C)
     - 350.7 mV / not run
     - 107.0 mV / not run
     - 1.106 mA / not run
     - 1.499 mA / not run
   * - hot (3.6 V, 125 °C)
     - 91.0 / 91.0 mV
     - -175.1 / -175.1 mV (the OR chain through X loses its high)
     - 1.233 / 1.233 mA
     - 1.641 / 1.641 mA
   * - cold (3.0 V, -40 °C)
     - 222.6 / 222.6 mV
     - 92.2 / 92.2 mV
     - 0.641 / 0.641 mA
     - 0.899 / 0.900 mA
   * - Limit
     - at least 160 mV at tt and ss
     - at least 80 mV at tt and ss (the project's row_margin_window asks it at hot and cold too)
     - at most 2 mA at tt and ss
     - at most 2 mA at tt and ss

The extraction adds capacitance only, so the DC figures do not move. The OR's current at cold reads 0.900 mA after extraction because sign-off rounds its figure up from 0.8992 mA. The buffer's current is read from the run's operating point (levels.txt), since sign-off prints only the larger of the two.

.. list-table:: Output levels from VR05 in row_dc, schematic run (mV)
   :header-rows: 1

   * - Output
     - tt
     - ss
     - ff
     - hot
     - cold
   * - buffer X, A 80 mV high / low
     - +116 / -172
     - +122 / -102
     - +112 / -244
     - +83 / -247
     - +133 / -92
   * - buffer X after four buffers
     - +133 / -189
     - +150 / -122
     - +120 / -253
     - +95 / -294
     - +139 / -95
   * - OR X, one input 80 mV high / both 80 mV low
     - +107 / -170
     - +109 / -98
     - +107 / -244
     - +64 / -240
     - +130 / -93
   * - OR Y, both inputs 80 mV low / one 80 mV high
     - +113 / -179
     - +116 / -103
     - +111 / -255
     - +74 / -242
     - +132 / -105
   * - OR X after four ORs
     - +131 / -181
     - +146 / -106
     - +120 / -249
     - -175 / -266
     - +138 / -95
   * - NOR Y after four NORs
     - +124 / -209
     - +131 / -145
     - +116 / -275
     - +101 / -273
     - +135 / -125

The sign-off run gave every level of this table to within 1 mV at tt, ss, hot and cold.

VR05 in the benches comes from a replica of QREF's: a resistor from VCC that drops 0.1 V, then an npn13G2 follower at 0.5 mA, so VR05 tracks VBE at each corner. An ideal buffer after the replica carries the gates' base current, as QREF's feedback buffer does. The replica gives VCC - VR05 = 0.947 V at tt and 0.875 V at ss. QREF itself (bench qref on its schematic, ``signoff sim signoff/central.toml qref --schematic`` of 2026-12-21) gives 0.953 V at tt and 0.870 V at ss, so with QREF in place the low levels stand about 6 mV nearer VR05 at tt and the high levels about 5 mV nearer at ss.

Hot corner
~~~~~~~~~~

At 3.6 V and 125 °C the OR does not hold a high through a chain. Its swing follows its tail to about 0.38 V, against 0.27 V at ss, and the leakage of QR into XP with one input high pulls X's high level down by more than the next OR regains. From an input 80 mV over VR05 the X chain falls from +64 mV to below VR05 within four gates. From a full +0.1 V input, with B driven low by a buffer, a check run of the same deck (not a sign-off bench) gave +89, +75, +55 and +16 mV at the four stages. The buffer's own chain holds (+95 mV after four buffers), and so does the NOR chain.

The specification binds the levels at tt and ss only, and hot and cold bind the device limits, which both cells meet. The weakness is real, though: a string of three or more ORs through X in a block at 3.6 V and 125 °C can lose a 1. It comes from the resistor tail, whose current follows VCC. A check run of row_dc with each tail replaced by an ideal 0.45 mA source held every level at least 85 mV from VR05 at tt, ss, hot and cold, with the weak drive and the chains. A tail source on a bias track shared by the row cells (one npn13G2 a cell and a bias generator for the region) would do that. Whether Release 2 takes one is open.

signoff/rowcells.toml therefore holds a row of the project's own, row_margin_window, which asks row_dc's margin for 80 mV at hot and cold. The sign-off run read -175.1 mV at hot and 92.2 mV at cold, and the row stands in signoff/pending as a known miss until the cells take such a tail source.

Delay
-----

The bench row_tran drives A (and B, with the other input held 0.1 V under VR05) between VR05 - 0.1 V and VR05 + 0.1 V with 80 ps edges, 20 % of a 2.5 Gbaud symbol. Each output drives four ECL inputs and 20 fF. A delay runs from the input crossing VR05 to the output crossing VR05, and the figure is the worst edge, and for the OR also the worst input and output.

.. list-table:: row_tran, schematic / extracted (same runs as row_dc; the sign-off run runs row_tran at tt and ss)
   :header-rows: 1

   * - Corner
     - jq_eclbuf_1
     - jq_eclor2_1
   * - tt
     - 21.2 / 23.32 ps (X rising)
     - 26.3 / 28.61 ps (A or B to X, X rising)
   * - ss
     - 24.4 / 29.75 ps (X falling)
     - 33.3 / 38.63 ps (A or B to Y, Y falling)
   * - ff
     - 20.0 ps / not run
     - 24.0 ps / not run
   * - hot
     - 29.7 ps / not run
     - 36.2 ps / not run
   * - cold
     - 21.6 ps / not run
     - 29.8 ps / not run
   * - Limit (stretch)
     - 40 ps (20 ps) at tt and ss
     - 50 ps (25 ps) at tt and ss

The layout adds about 2 ps at tt and 5 ps at ss, most of it on the falling edges at ss, where the pull-downs carry the least current into the added wiring of X, Y and the four loads' inputs. Both limits hold after extraction.

Neither stretch target is met. Much of each delay is the input ramp itself, because the switch steers only 0.7 of its tail within 25 mV of VR05: with a 2 ps step in place of the 80 ps edge, the buffer's rising delay at tt falls from 21.2 ps to 12.7 ps (a check run of the same deck, not a sign-off bench). Where the swing is large against the high level (ff and hot), a falling output can cross VR05 just before its input does, and row_tran reports that as a delay of zero or less.

tests/test_row_delay_hand.py runs row_tran at tt and compares the buffer's rising delay with a hand calculation: the time the input ramp takes to steer (swing - high level) / swing of the tail off XP, plus the lags of XP (RL and 6.7 fF), of the cascode's emitter (10.2 fF through KR's 1/gm) and of the follower into its 52 fF load, with capacitances from the kit's model card. It gives 14.5 ps against 21.2 ps simulated. The hand calculation leaves out the charge that the switch and cascode move as they swing all the way, so it reads low, and the test accepts 0.8 to 1.6 times the hand value, which fails a halved or doubled delay and the falling edge.

Headroom
--------

The bench row_headroom puts both cells in every input state, once driven 80 mV from VR05 and once driven by buffers at full levels, every output into four ECL inputs, and quad/headroom.py finds the worst conducting npn13G2 (10 uA or more). The replica follower of the bench is left out with ``--skip xqrep``.

.. list-table:: row_headroom (schematic run; the sign-off run gave the same figures at all five corners)
   :header-rows: 1

   * - Corner
     - Largest Vce
     - Least Vcb
     - Largest current an emitter
   * - tt
     - 1.165 V (OR follower QFY, Y low)
     - -0.204 V (OR cascode KN, both inputs high)
     - 0.455 mA (KN)
   * - ss
     - 1.035 V (QFY)
     - -0.184 V (KN)
     - 0.371 mA (KN)
   * - ff
     - 1.270 V (QFY)
     - -0.235 V (KN)
     - 0.569 mA (KN)
   * - hot
     - 1.149 V (QFY)
     - -0.270 V (KN)
     - 0.621 mA (cascode KA of a load buffer)
   * - cold
     - 1.139 V (QFY)
     - -0.161 V (input QA of a load buffer)
     - 0.318 mA (KN)
   * - Limit
     - 1.5 V
     - -0.3 V (stretch 0 V)
     - 3 mA

The stretch row (a collector never below its base) can't be met with a cascode at one VBE: the cascode's base must stand at most 0.3 V over the lowest load level and its emitter must stand over the highest input. The cells give up about 0.2 V on the cascodes and 0.1 V to 0.15 V on the input transistors.

Benches
-------

quad/rowbench.py writes benches/row_dc.sp, row_headroom.sp and row_tran.sp, and ``make row-benches`` rewrites them. Their results are read by quad/rowlevels.py (row_dc: swing_min_mv, margin_min_mv, ecl_icc_max_ma), quad/headroom.py (row_headroom: vce_max_v, vcb_min_v, ic_emitter_max_ma) and quad/rowdelay.py (row_tran: eclbuf_delay_ps, eclor2_delay_ps). They print no figure of a cell that is not built. The decks take VCC from the corner's vcc parameter and VDD from vdd. A sign-off configuration runs them as:

.. code-block:: toml

   [[bench]]
   name = "row_dc"
   deck = "benches/row_dc.sp"
   post = "python3 -m quad.rowlevels $SIGNOFF_DIR/levels.txt"

   [[bench]]
   name = "row_headroom"
   deck = "benches/row_headroom.sp"
   post = "python3 -m quad.headroom --netlist $SIGNOFF_NETLIST --netlist benches/row_headroom.sp --skip xqrep $SIGNOFF_DIR/op_all.txt"

   [[bench]]
   name = "row_tran"
   deck = "benches/row_tran.sp"
   post = "python3 -m quad.rowdelay $SIGNOFF_DIR/wave.txt"

Sign-off's logic check needs VR05 from a fixture and level windows, written in VCC, that hold at all five corners, where VR05 lies between VCC - 1.009 V (cold) and VCC - 0.848 V (hot). A configuration gives each cell:

.. code-block:: toml

   bias = {VCC = "vcc", VR05 = "open"}
   fixture = "RREP VCC VRB 1k\nIREP VRB 0 100u\nXQREP VCC VRB VRR 0 npn13G2 Nx=1\nIREPE VRR 0 500u\nEVR05 VR05 0 VRR 0 1"
   levels = {A = ["vcc - 1.09", "vcc - 0.77"], B = ["vcc - 1.09", "vcc - 0.77"], X = ["vcc - 0.98", "vcc - 0.89"], Y = ["vcc - 0.98", "vcc - 0.89"]}

A DC check run of both cells in every input state at these drive levels (2026-12-21, schematic netlists, not a sign-off bench) put every low output at least 23 mV under VCC - 0.98 V (least at ss) and every high output at least 13 mV over VCC - 0.89 V (least at cold). In the sign-off run the logic check passed for both cells at all five corners, on the extracted netlists.

``make row-netlists`` writes build/netlist/jq_eclbuf_1.spice and jq_eclor2_1.spice with the same rule as the central cells, ``make row-layouts`` and ``make row-lefs`` write the GDS and LEF, and ``make row-signoff`` runs signoff/rowcells.toml whole. After a layout change, run ``make update-lef`` and commit lef/jq_eclbuf_1.lef and jq_eclor2_1.lef.

Sign-off
--------

signoff/rowcells.toml runs both cells with the benches above. In the sign-off run drc, abutment, lvs, pex, lef, original, rebuilt and logic passed. The open items are listed in signoff/pending under rowcells:

- the rows of the cells that are not built yet (the converters, the latch and the block), and the routed, liberty and arcs checks, which need the routed block and Liberty;
- the two height rows of the built cells, with a reason that starts with 'tool:'. Sign-off takes a cell's height from the bounding box of everything drawn, which for a row cell holds the half rail under its bottom edge and the NWell 0.39 um over its top edge, as in every kit cell (sg13g2_buf_1 spans 4.39 um on its 3.78 um row). It reads 11.95 um for both cells. tests/test_row_height.py stands in: it checks each cell's LEF SIZE against its locked row and its GDS boundary against the LEF;
- row_margin_window, the project's own row that asks 80 mV of margin at hot and cold. It fails at hot with -175.1 mV, as described under Hot corner.

Each cell has three nets on ECL tracks: VCC, VEE and VR05. VR05 carries only base current (a few microamps a cell). VCC and VEE carry the whole cell current, up to 1.23 mA for the buffer and 1.64 mA for the OR at hot. Inside a cell, the tail RT carries up to 0.64 mA and each follower's pull-down up to 0.47 mA, so RT is drawn 1 um wide and the pull-downs 0.8 um wide, which gives each head at least two contacts' worth of contact bar.
