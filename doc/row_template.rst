Row template
============

The ECL row cells stand in the kit's standard-cell rows on CoreSite (0.48 um by 3.78 um, read from the kit's sg13g2_stdcell LEF). A cell is three rows high (11.34 um), so it keeps VSS at its bottom and VDD at its top like a one-row cell, and the npn13G2 stands in the middle row with its Metal1 between the inner rails. quad/rowcell.py draws the rails, ties and ECL tracks of such a cell, and quad/rowplan.py holds the track plan. The template also draws cells of one or two rows, for cells without an npn13G2.

Rows and rails
--------------

Row 0 stands upright and the rows alternate, as in the kit's rows. Every rail is Metal1, 0.44 um wide (the width of the kit's rails), centred on its row edge and drawn across the whole cell. A power grid's followpins are drawn over these rails, so nothing else on Metal1 may come near a rail.

.. list-table:: Rails and ties of a three-row cell
   :header-rows: 1

   * - Height
     - Rail
     - Tie under the rail
   * - 0
     - VSS
     - p+ strip in pSD, across the cell
   * - 3.78 um
     - VDD
     - n+ strip in NWell, only where it stands 1.21 um from every npn13G2's TRANS (npnG2.d)
   * - 7.56 um
     - VSS
     - p+ strip in pSD, stopping 0.21 um from an npn13G2's ring (Act.b), whose pSD it joins
   * - 11.34 um
     - VDD
     - n+ strip in NWell, across the cell but for 0.35 um around a device, and the NWell across the whole cell

The ties are drawn as the kit's cells draw them: a 0.30 um Activ strip with one contact a site, pSD 0.03 um beyond the strip and 0.065 um past the cell's sides, and an NWell 0.24 um around the n+ strip (tests/test_rowcell.py compares them with sg13g2_buf_1). A strip also stops 0.35 um from any other device's outline, so that two pSD regions stay 0.31 um apart. The NWell of a VDD rail runs on past its strips wherever it keeps 1.21 um from every TRANS, over a resistor too, as a kit cell's NWell runs along its whole top edge. In abutment, a well cut short beside a resistor of an early jq_eclbuf_1 left a notch under 0.62 um (NW.b) against a flipped neighbour's well. Only VSS taps the substrate. The npn13G2's substrate terminal is VSS, and VEE is a track only, because sign-off's LVS shorts two grounds that both tap the substrate.

Place of the npn13G2
--------------------

The smallest npn13G2 that the PCell draws (Nx = 1) measures as follows, from its origin at the emitter's centre. Each further emitter (Nx) adds 1.85 um of width.

.. list-table:: npn13G2 with Nx = 1, and its Metal1 from Nx = 2, drawn by the kit's SG13_dev library
   :header-rows: 1

   * - Layer
     - Width
     - Height
     - Extent in y
   * - pSD (the outline)
     - 6.70 um
     - 7.11 um
     - -3.33 um to +3.78 um
   * - Activ substrate ring
     - 6.30 um
     - 6.71 um
     - -3.13 um to +3.58 um
   * - TRANS
     - 4.90 um
     - 5.31 um
     - -2.43 um to +2.88 um
   * - Metal1 (collector, base, emitter)
     - 1.95 um
     - 2.51 um
     - -1.26 um to +1.25 um
   * - Metal1 from Nx = 2 (a collector strip 0.44 um tall)
     - 3.80 um at Nx = 2
     - 2.72 um
     - -1.26 um to +1.46 um

The npn13G2's Metal1 must stand between two rails, since a followpin crosses every rail position, and the device then reaches 3.3 um past its row on both sides. A cell therefore needs three rows. With the emitter at the middle row's centre (5.67 um) the Metal1 of Nx = 1 keeps 0.41 um from the VDD rail below and 0.42 um from the VSS rail above, and the outline spans 2.34 um to 9.45 um. From Nx = 2 the collector strip would come 0.21 um under the VSS rail, and a rail is a line wider than 0.3 um, beside which Metal1 keeps 0.22 um over a run of more than 1 um (M1.e). Such a device therefore stands 0.01 um lower, with its emitter at 5.66 um: its Metal1 keeps 0.40 um from the VDD rail and 0.22 um from the VSS rail, and the outline spans 2.33 um to 9.44 um. ``RowCell.emitter_height`` works this height out from the PCell's Metal1, and the layout script stops where no height keeps 0.22 um from both rails.

The width is set at the sides. A kit cell's NWell reaches 0.24 um into its neighbour, at any height within 2.03 um of a VDD rail, and an NWell must stay 1.21 um from TRANS (npnG2.d.NWell). TRANS must therefore stand 1.45 um from each side, and a cell that holds one npn13G2 is at least 7.80 um wide, which is 17 sites (8.16 um). The cell tests/cases/rowtest/npnfit.py checks this: at 17 sites it passes drc, abutment and lef, and at 16 sites (7.68 um) abutment finds 21 places where a neighbour's NWell comes within 1.21 um of TRANS (``signoff run`` with ``--only drc,abutment,lef`` on a scratch configuration of each cell, 2026-12-21).

ECL tracks
----------

VCC, VEE and VR05 run across every cell on Metal5, Metal5 being a horizontal layer that the kit's power grid leaves free. A cell that stands flipped on an odd row puts a track at height h at 7.56 um - h modulo the two-row rail period (7.56 um). Every net therefore has two places in each period, and each place holds that net alone. The tracks keep 0.46 um from every rail (half the rail and a Metal5 space), so a power grid's via stack can land on any rail, and the supplies share what the reference leaves.

.. list-table:: Track plan (quad/rowplan.py)
   :header-rows: 1

   * - Net
     - Layer
     - Width
     - In a three-row cell
     - In a block, modulo 7.56 um
     - Current a track carries
   * - VEE
     - Metal5
     - 1.04 um
     - 0.46 to 1.50, 6.06 to 7.10, 8.02 to 9.06 um
     - 0.46 to 1.50 and 6.06 to 7.10 um
     - 2.08 mA
   * - VR05
     - Metal5
     - 0.30 um
     - 1.74 to 2.04, 5.52 to 5.82, 9.30 to 9.60 um
     - 1.74 to 2.04 and 5.52 to 5.82 um
     - base currents only
   * - VCC
     - Metal5
     - 1.04 um
     - 2.28 to 3.32, 4.24 to 5.28, 9.84 to 10.88 um
     - 2.28 to 3.32 and 4.24 to 5.28 um
     - 2.08 mA

Every cell joins the three tracks of each net with a Metal4 bar (``RowCell.join``), so a cell's current divides over the net's three tracks, and the layout script stops if a net is left unjoined. At the process limit of 2 mA/um, a 1.04 um track carries 2.08 mA. A row of cells that draw 2 mA each puts 2/3 mA a cell on each track, so a stripe of VCC or VEE must stand every six cells at most, with three cells fed from each side. The stripes belong on TopMetal1, whose TopVia1 fits on a 1.04 um track. VR05 carries only base currents, and a Via4 fits on its 0.30 um track from a Metal4 stripe.

In a block, the ECL cells stand in a region whose rows carry each net's straps at both of its places. OpenROAD's detailed placement puts a three-row cell R0 on even rows and MX on odd rows: with the installed OpenROAD, four jq_rowtest among kit buffers on CoreSite rows were placed R0 on row 0 and MX on row 3, and check_placement found nothing (2026-12-21).

Using the template
------------------

A layout script creates ``RowCell(name, sites)``, places its devices, wires them on Metal1 to Metal4, joins each net's tracks with ``join(net, x)`` and calls ``write``. The rails, ties and tracks are drawn last, so the ties stop at every device. tests/cases/rowtest/layout.py is an example: an emitter follower with its rppd pull-down in 20 sites. These calls place the devices:

.. list-table::
   :header-rows: 1

   * - Call
     - Places
   * - ``npn(x)``
     - one npn13G2 in the middle row, its emitter at the row's centre or as little lower as M1.e asks (``emitter_height``)
   * - ``npn_row(counts)``
     - npn13G2 devices side by side from the left side, all at the height that the largest of them needs, TRANS 1.45 um from the side and neighbours sharing one substrate ring (TRANS 0.9 um apart). ``npn_row_width(counts)`` in quad/rowplan.py gives the width that they need, and ``sites_for`` the sites
   * - ``resistor(model, w, l, left, bottom)``
     - an rppd or rhigh lying along the row with its EXTBlock from (left, bottom), and returns its two heads
   * - ``base_pad(device, left, right)``
     - Metal2 with a Via1 row over an npn13G2's base strip, 0.24 um from its emitter's Metal2 (M2.e)
   * - ``place(...)``
     - any other PCell

jq_eclbuf_1 and jq_eclor2_1 use this template (see the ECL row cells document). Their npn13G2 rows share rings, which DRC, LVS and abutment accept, and their resistors lie in bands under and over the npn row.

Keep these rules in the cell's own wiring:

- Inner metal stays 0.12 um from the cell's sides, so two mirrored cells keep a Metal4 space (0.21 um) between them. The layout script stops on metal nearer to a side.
- Every npn13G2 keeps its TRANS 1.45 um from the sides, and every rppd keeps its GatPoly and SalBlock 0.9 um from any TRANS (npnG2.d1, npnG2.d2).
- Metal5 belongs to the tracks. Reach a track with a via stack inside its own band.
- The LEF is written with ``python3 -m quad.lefwriter GDS CELL LEF --row-site CoreSite --inputs ... --outputs ...``: CLASS CORE, SITE CoreSite, SYMMETRY X Y, VDD and VSS on Metal1 with SHAPE ABUTMENT, VCC as USE POWER, VEE as USE GROUND, VR05 as a signal, and the other metal as drawn obstructions.

Sign-off
--------

The test cell jq_rowtest passed drc, abutment, lef, lvs and original in ``signoff run`` with ``--only drc,abutment,lef,lvs,original`` on a scratch configuration (kind cells, kit ihp-sg13g2, row = true, joined = ["VDD", "VSS"], 2026-12-21). Abutment laid 15 side-by-side junctions in 7 rows, with sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1 stacked three high beside the cell, and every row of three-row cells above and below.

Sign-off judges a three-row cell. Note three things about it:

- The two VDD rails and the two VSS rails are separate pieces, so the configuration lists them in ``joined``. LVS otherwise finds them open.
- Abutment lays cells in bands of 11.34 um, so it never sets two three-row cells side by side one row apart, as a placer may. The side rules above cover that case, because each cell presents no more at its sides than a kit cell does, and the tracks of a net line up at either offset.
- Every VSS rail needs a p+ tie at each side. Without one at the inner VSS rail, abutment found a kit sg13g2_fill_1 whose pSD was left too small (pSD.k), so the layout script stops when a device takes that room.
