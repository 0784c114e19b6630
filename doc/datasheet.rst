junctionquad central cells
==========================

The central cells send two binary ECL bits through one pad as one four-level signal. QENC2 drives the line through QTERM at the transmitting pad, QDEC2 reads it at the receiving pad against the three references of QREF, and every level is referred to the shared VCC (the chip's IOVDD, 3.0 V to 3.6 V). This page gives the cells' levels and timing, their bias servos, the loop through a board channel, the temperature difference that a link between two chips tolerates, a group of eight links on the row's rails, the supply from the pad ring, the supply bounce of a group, the current density of the wiring, a comparison with the kit's own pads, and what you need to connect the quaternary pin safely.

The loop is specified at 2.5 Gbaud (5 Gb/s a pin) at the typical and the slow corner.

Cells
-----

The tables give each cell's levels, current, delay and highest rate at the typical and the slow corner, from the benches of the sign-off run ``signoff run signoff/central.toml`` of 2026-12-21 on commit 5dfaad4, written by ``make celltables``. QENC2's figures at ss come from ``signoff sim signoff/central.toml enc_tran --corner ss`` of 2026-12-21 on commit af5dadb, because the sign-off run's ladder at ss stopped on a time step before the bench ran such decks again with Gear integration. The encoder's levels are measured at the pad, each with its own encoder, into an open line. The decoder reads the references of QREF, and its switching offset is the largest distance from a reference to the point where an output crosses 10 % or 90 % of its swing. QTERM's source impedance is measured by the bench qterm_enc with the extracted QENC2 as its follower, biased from QREF's IREF0, in each of the four input states, with a unit AC current into the pad from 10 MHz to 1.25 GHz.

.. include:: cells.rst

Decoder
-------

QDEC2 compares q against VR05, VR15 and VR25 in three comparators, restores constant levels for the partial results b01, b02 and b1 in three current switches, takes b0 as the minimum of b01 and b02 on two wired emitters against a half-current level, and drives B1 and B0 through followers at the binary ECL levels (VR05 plus and minus 0.1 V). It draws 5.6 mA at tt.

The delay of a transition runs from q crossing the reference that sets the output's final value (VR15 for B1, the last reference passed for B0) to the output crossing VR05. The input moves between levels with 80 ps edges (20 % of a 2.5 Gbaud symbol), and each output drives 10 fF. The table gives the worst of the 12 level transitions, from the bench dec_tran of the sign-off run ``signoff run signoff/central.toml`` of 2026-12-21 on commit 5dfaad4 on the extracted cell.

.. list-table:: QDEC2 delay over the 12 level transitions
   :header-rows: 1

   * - Corner
     - Worst delay
     - Worst rising output
     - Worst falling output
     - Limit
   * - tt (3.3 V, 25 °C)
     - 66.7 ps (q 1 to 2, B0 falling)
     - 62.6 ps
     - 66.7 ps
     - 100 ps
   * - ss (3.0 V, 125 °C)
     - 86.8 ps (q 1 to 2, B0 falling)
     - 74.2 ps
     - 86.8 ps
     - 100 ps

.. figure:: dec_transfer_tt.svg

   QDEC2's outputs over a DC sweep of its input at tt, with the three references, drawn by ``make transfer`` (quad/transfer.py) from the dec_dc bench of the same run.

Eight decoders on one QREF that switch together from q = 0 to q = 3 and back move the references by at most 6.4 mV at tt and 5.7 mV at ss (bench ref_switch, same run), because every QDEC2 decouples VR05, VR15 and VR25 to VCC with about 0.7 pF each.

Encoder
-------

QENC2 drives the line through QTERM onto the transmitting pad. The delay of a transition runs from the later of the changing bits crossing VR05 to the pad crossing the middle of its old and new levels. The bits move with 80 ps edges, half a step either side of VR05. The pad carries a lumped model of the kit's sg13g2_IOPadAnalog (benches/pad_lumped.spice), which stands in for the kit's netlist in this bench because sign-off takes every subcircuit that a deck instantiates as a cell. tests/test_pad_model.py compares the two pads in AC and DC, and tests/test_encdelay.py times the transition q 2 to 1 again with the kit's own pad netlist and ngspice's measurement (81.6 ps against 74.8 ps at tt).

.. list-table:: QENC2 delay over the 12 level transitions (enc_tran, ``signoff run signoff/central.toml`` of 2026-12-21 on commit 5dfaad4; ss from the ``signoff sim`` run on commit af5dadb)
   :header-rows: 1

   * - Corner
     - Worst delay
     - Worst rising pad
     - Worst falling pad
     - Limit
   * - tt (3.3 V, 25 °C)
     - 74.8 ps (q 2 to 1, pad rising)
     - 74.8 ps
     - 69.8 ps
     - 100 ps
   * - ss (3.0 V, 125 °C)
     - 97.0 ps (q 2 to 1, pad rising)
     - 97.0 ps
     - 83.1 ps
     - 100 ps

Bias servos
-----------

QENC2 and QDEC2 each make their own VCS, the base line of every current source in the cell, from the IREF line that QREF sends them. The pair QVA and QVB compares VCS with the bias diode QIN, and the follower QVH drives VCS and its decoupling cap CVCS from the pair's load node VO. RZ and CCOMP in series from VO to VEE make VO the loop's dominant pole and put a zero near the pole that QVH and CVCS add, so a disturbance on VCS settles without ringing at every corner.

The bench servo_kick holds QENC2 at q = 0 into QTERM and the lumped pad, and QDEC2 at VR15 + 0.1 V with 10 fF on each output, both on one QREF. It puts 2 fC into each VCS at 1 ns. The ring ratio is the peak-to-peak of VCS from 20 ns to 30 ns after the kick over its peak-to-peak in the first 10 ns, and the rows servo_ring_enc and servo_ring_dec hold it under 0.1 at all five corners.

.. list-table:: VCS after a kick of 2 fC (servo_kick, ``signoff run signoff/central.toml`` of 2026-12-21 on commit 5dfaad4)
   :header-rows: 1

   * - Corner
     - QENC2, first 10 ns
     - QENC2, ring ratio
     - QDEC2, first 10 ns
     - QDEC2, ring ratio
   * - tt (3.3 V, 25 °C)
     - 1.60 mV
     - under 0.0001
     - 1.80 mV
     - under 0.0001
   * - ss (3.0 V, 125 °C)
     - 1.45 mV
     - under 0.0001
     - 1.58 mV
     - under 0.0001
   * - ff (3.6 V, -40 °C)
     - 1.77 mV
     - under 0.0001
     - 2.01 mV
     - under 0.0001
   * - hot (3.6 V, 125 °C)
     - 1.75 mV
     - under 0.0001
     - 1.97 mV
     - under 0.0001
   * - cold (3.0 V, -40 °C)
     - 1.48 mV
     - under 0.0001
     - 1.65 mV
     - under 0.0001

Rates
-----

Each rate comes from the ladder 0.5, 1, 1.6, 2, 2.5, 3.2, 4, 5, 6.4 and 8 Gbaud, run upward. The rate given is the highest that passes together with every rate below it. A rung passes when the recovered bits are bit-exact over a full PRBS7 period (x^7 + x^6 + 1, seed 0x7F, b1 and b0 from consecutive bit pairs, edges 20 % of a symbol) at the centre of the widest error-free sampling window, and that window is at least 0.5 of a symbol wide. The checker samples B1 and B0 against VR05 at 16 phases a symbol and finds the latency once, within 0 to 8 symbols.

For a cell alone, enc_tran and dec_tran run the ladder after their delays. QENC2 drives QTERM and the kit's pad, and ideal slicers read the pad against the references. QDEC2 reads an ideal four-level source stepping around its references.

.. list-table:: Highest rate of each cell alone (``signoff run signoff/central.toml`` of 2026-12-21 on commit 5dfaad4; QENC2 at ss from the ``signoff sim`` run on commit af5dadb)
   :header-rows: 1

   * - Corner
     - QENC2 with QTERM
     - QDEC2
     - Limit
   * - tt
     - 6.4 Gbaud
     - 8 Gbaud (the top rung)
     - 2.5 Gbaud
   * - ss
     - 5 Gbaud
     - 8 Gbaud (the top rung)
     - 2.5 Gbaud

Loop
----

The loop bench sends PRBS7 through QARRAY's extraction and a board channel: the kit's sg13g2_IOPadAnalog netlist at both pads, 1 nH with 0.1 Ohm of bond wire at each end, and a 50 Ohm, 200 ps trace built as 40 LC sections (benches/channel.spice, written by ``make channel``). The array's own QDEC2 reads its own QENC2, and B1 and B0 drive 10 fF each. A run fails when the two pads differ by more than 10 mV at time zero, because a wrong operating point of the channel closes the first symbols whatever the design.

The kit's pad netlist puts the substrate terminal of its rppd resistors on the global net sub!, which it leaves open. The channel ties sub! to ground. If you simulate the kit's pads in your own deck, do the same: left open, the loop's operating point failed at ss.

The target run and the supply-offset runs use the kit's pad netlist. The other rungs of the ladder use the lumped pad, which takes about a fifth less time. In a trial run of every rung with both pads, the two agreed on every pass and fail at tt and ss, and their eyes differed by one sixteenth of a symbol at two rungs (tt 3.2 Gbaud, 0.75 UI lumped against 0.69 UI kit, and tt 4 Gbaud, 0.63 UI against 0.69 UI).

For the supply offset, two QARRAY copies form the link, and the transmitter's VCC moves 25 mV above and then below the receiver's. The receiving array's encoder is held at q = 0 and the transmitting array's decoder input at the level of q = 0.

The bench loop_corner runs the target run at ff and cold too, where the bias servos' loop gain is highest. There B1IN and B0IN are driven by two extracted jq_eclbuf_1 cells on the array's VR05 and VCC, each fed from the PRBS7 source through 50 Ohm, so the bits arrive with the edges of an ECL row cell. ``make`` extracts the buffer with ``signoff extract signoff/rowcells.toml jq_eclbuf_1``.

.. list-table:: Loop at 2.5 Gbaud at ff and cold (bench loop_corner, same run)
   :header-rows: 1

   * - Corner
     - Errors
     - Eye
   * - ff (3.6 V, -40 °C)
     - 0
     - 0.81 UI
   * - cold (3.0 V, -40 °C)
     - 0
     - 0.75 UI

.. list-table:: Loop at 2.5 Gbaud, and its highest rate (bench loop of the sign-off run ``signoff run signoff/central.toml`` of 2026-12-21 on commit 5dfaad4)
   :header-rows: 1

   * - Corner
     - Errors
     - Eye
     - Eye, transmitter 25 mV up
     - Eye, transmitter 25 mV down
     - Errors with the offsets
     - Highest rate
   * - tt
     - 0
     - 0.75 UI
     - 0.81 UI
     - 0.75 UI
     - 0
     - 5 Gbaud
   * - ss
     - 0
     - 0.69 UI
     - 0.38 UI
     - 0.56 UI
     - 0
     - 2.5 Gbaud

At ss the 3.2 Gbaud rung is error-free, but its window falls under 0.5 of a symbol with a time step finer than the bench's fifth of a symbol.

The specification asks for no errors and an eye of at least 0.5 UI at 2.5 Gbaud, no errors with either offset, and a highest rate of at least 2.5 Gbaud. The offsets count errors only. With the transmitter's VCC 25 mV up at ss, the eye narrows to 0.38 UI without an error, because every level that QENC2 sends moves up with its own VCC while the receiver's references stay. Keep both ends of a link on one VCC.

.. figure:: eye_tt.svg

   The receiving pad at 2.5 Gbaud at tt, folded over two symbols, with the receiver's VR05, VR15 and VR25. Drawn by ``make eyes`` (quad/eye.py) from the loop's run at the target rate in the sign-off run ``signoff run signoff/central.toml`` of 2026-12-21 on commit 5dfaad4.

.. figure:: eye_ss.svg

   The same at ss.

Each rung is one ngspice run of 135 symbols (8 before the first compared symbol, then a whole PRBS7 period) at five time steps a symbol. When ngspice finds no operating point, the bench runs the deck again with gminfactor 4 and then 1.5, because KLU's gmin stepping can end in NaN on the arrays beside the kit's pad netlist. In the sign-off run ``signoff run signoff/central.toml`` of 2026-12-21 on commit 5dfaad4, both offset runs at tt needed the first of these. The target run with the kit's pads took 225 s at tt and 141 s at ss, an offset run, with two arrays, about 370 s at tt after the failed first attempt and 255 s at ss, and a rung of the ladder from 273 s at 0.5 Gbaud down to 66 s at 6.4 Gbaud at tt. Each run had one core of a machine that ran six other simulations beside it.

Two chips at different temperatures
-----------------------------------

The levels that QENC2 sends follow the transmitting chip's VBE, and the references that QDEC2 reads follow the receiving chip's. When the two chips of a link run at different temperatures, the levels move against the references by the difference of the two VBE, about 0.8 mV/K, and the inner levels lose that much margin whichever chip is hotter. A difference between the two VCC adds to it.

The bench temp_diff (quad/tempdiff.py, run by sign-off as a command on QARRAY's extraction) takes two QARRAY copies as two chips, each in its own ngspice run. The transmitting chip's pad is open, and its four levels are swept from -40 °C to 125 °C in steps of 5 K, with its VCC equal to the receiver's and 25 mV above and below it. The receiving chip's VR05, VR15 and VR25 are swept the same way, with its unused IREF lines loaded. The margin of a pair of temperatures is the least distance of the four levels from the references on either side of them. A difference passes when every pair of temperatures that far apart keeps 70 mV (the limit of enc_margin), with the receiver hotter and with it colder. The differences 0, 5, 10 and so on up to 60 K are taken upward, and the supported difference is the largest that passes together with every smaller one.

.. list-table:: Supported temperature difference between two chips (bench temp_diff, ``signoff sim`` of 2026-12-21 at tt and ss)
   :header-rows: 1

   * - Corner
     - VCC of the two chips
     - Anywhere from -40 °C to 125 °C
     - One chip at 25 °C
     - One chip at 125 °C
     - One chip at -40 °C
   * - tt (3.3 V)
     - equal
     - 25 K
     - 30 K
     - 25 K
     - 30 K
   * - tt (3.3 V)
     - 25 mV apart
     - none (66.0 mV at 125 °C, both chips at one temperature)
     - 0 K (72.4 mV)
     - none
     - none
   * - ss (3.0 V)
     - equal
     - none (68.5 mV at -40 °C, both chips at one temperature)
     - 0 K (73.4 mV)
     - 20 K
     - none
   * - ss (3.0 V)
     - 25 mV apart
     - none (47.9 mV at -40 °C)
     - none (53.3 mV at 25 °C)
     - none
     - none

Keep the two chips of a link within 25 K of each other, on one VCC. The row temp_diff of the sign-off holds this figure at tt, so a change that shrinks it fails sign-off. The table below gives the least margin at each step of the same run at tt. The worst pairs lie at the ends of the range, because the margin at one temperature is smallest there (87.7 mV at 125 °C, q = 2, against 95.9 mV at 25 °C, q = 1).

.. list-table:: Least margin at each temperature difference, tt, equal VCC (same run)
   :header-rows: 1

   * - Difference
     - Anywhere, receiver hotter
     - Anywhere, receiver colder
     - One chip at 25 °C, receiver hotter
     - One chip at 25 °C, receiver colder
   * - 0 K
     - 87.7 mV
     - 87.7 mV
     - 95.9 mV
     - 95.9 mV
   * - 5 K
     - 84.4 mV
     - 88.2 mV
     - 92.7 mV
     - 92.1 mV
   * - 10 K
     - 81.1 mV
     - 85.0 mV
     - 89.3 mV
     - 88.3 mV
   * - 15 K
     - 77.8 mV
     - 81.7 mV
     - 86.0 mV
     - 84.5 mV
   * - 20 K
     - 74.5 mV
     - 78.4 mV
     - 82.5 mV
     - 80.8 mV
   * - 25 K
     - 71.2 mV
     - 75.1 mV
     - 78.8 mV
     - 77.1 mV
   * - 30 K
     - 68.0 mV (fails)
     - 71.8 mV
     - 75.1 mV
     - 73.4 mV
   * - 35 K
     - not run
     - not run
     - 71.3 mV
     - 69.7 mV (fails)

The 25 mV that the loop allows between the two VCC takes another 22 mV to 24 mV of margin at tt. With it, the levels keep 70 mV only when both chips are at one temperature near 25 °C. At ss, one chip alone falls under 70 mV at the cold end (68.5 mV at -40 °C, q = 3 against VR25), a temperature at which enc_margin is not run, so no difference holds over the whole range there. These two cases are open (second review, case 3 in the design review).

tests/test_tempdiff.py checks the figure against the followers' VBE. With the transmitting chip at 25 °C and the receiving chip at 85 °C, the margin of q = 0 falls by 47.6 mV at tt, against a fall of 51.3 mV in the VBE of one npn13G2 emitter at JF (0.5 mA) over the same 60 K. The bench took 64 CPU seconds at tt and 59 CPU seconds at ss, on one thread.

Group of eight links
--------------------

Eight links share one QREF in a row of 17 columns: QREF at one end, then each link's QENC2 on QTERM and its QDEC2. Feed the row as the bench does:

- VCC from the pad ring through a QTAP at each end of the row.
- VEE from the core's ground grid, tied to both VEE bands at each end of the row and at its middle.

The bench group (benches/group.sp, written by ``make group`` from the built layouts) gives each 80 um column the resistance of its labelled rails: VCC on TopMetal2 over TopMetal1 (40 um in all, 17.2 mOhm a column) and VEE on TopMetal1 (26 um, 64.6 mOhm a column), with the kit's tech LEF sheet resistance. Each QTAP adds its strap from the ring to the core edge (62.5 um of 13 um TopMetal2, 69.7 mOhm). Each encoder drives its pad, each link's decoder reads that pad, and all eight encoders step through q = 0 to 3 together. The margin is the distance from each level to the reference on either side of it, negative when a level crosses one.

.. list-table:: Group of eight links on the row's rails (bench group of the sign-off run in CI of commit ae57181 on 2026-12-20)
   :header-rows: 1

   * - Corner
     - Least margin
     - VCC drop along the row, q = 0
     - VEE rise along the row, q = 0
     - Drop in a QTAP's strap
     - Limit on the margin
   * - tt
     - 92.8 mV (link 4, q = 2)
     - 5.1 mV
     - 5.8 mV
     - 4.7 mV
     - 70 mV
   * - ss
     - 87.0 mV (link 0, q = 3)
     - 4.2 mV
     - 4.8 mV
     - 3.9 mV
     - 70 mV

Both rails stay under the 10 mV that the row plan sizes them for. The strap's drop is common to the whole row, so it moves levels and references together. The same bench with a single QTAP at the QREF end and VEE tied at the ends only (``signoff sim`` at commit 7a5295c) measured a VCC drop of 19.7 mV at tt and a least margin of 80.7 mV. With two QTAPs but no tie at the middle (``signoff sim`` of 2026-12-20 on the tree of this section), VEE rose by 15.7 mV at ss. Both still passed the margin limit, but missed the row plan's 10 mV (second review, case 5 in the design review).

Abutted copies of QENC2 and QDEC2 are identical, so each instance must take its bias from a line of its own. The sixteen IREF lines run through every cell on Metal4, and each QENC2 and QDEC2 brings its bias input out on a Metal3 strap that crosses all of them. The array script quad/array.py places one Via3 for each instance, on IREF(2k) for the encoder of link k and on IREF(2k + 1) for its decoder, so a row holds at most eight links on one QREF. QARRAY2 is such an array with two links, and sign-off runs DRC and LVS on it like any other cell. Its bench array_dc loops each link's pad to its own decoder and sets link 0 to each level q while link 1 sends 3 - q.

.. list-table:: QARRAY2, bench array_dc (``signoff sim signoff/central.toml array_dc`` of 2026-12-21 on the extracted array)
   :header-rows: 1

   * - Corner
     - Least level margin
     - Steps
     - Wrong decoder bits
     - Least output margin from VR05
   * - tt
     - 96.0 mV
     - 0.195 V to 0.195 V
     - 0
     - 98.6 mV
   * - ss
     - 87.1 mV
     - 0.183 V to 0.184 V
     - 0
     - 89.2 mV

With both encoders drawn on IREF0 (the planted fault qarray2_iref_shared, which LVS passes because schematic and layout agree), the steps fall to 0.140 V at tt and the decoders read 6 bits wrong.

Headroom
--------

At the DC operating point of each input state, every npn13G2 that conducts 10 uA or more stays under 1.5 V Vce and above -0.3 V Vcb (0.3 V forward) at five corners: tt, ss, ff, hot (3.6 V, 125 °C, bcs) and cold (3.0 V, -40 °C, wcs). The headroom bench measures only these operating points. While QENC2 switches, its weighted-switch transistors exceed 1.5 V Vce for tens of picoseconds at each edge, at ss as well. Hot gives the largest Vce, because VBE is lowest there, and cold the least headroom. The paper asks for more, a collector never below its base, and the last column shows where the cells give that up. The table comes from the headroom bench of the sign-off run of 2026-12-20 (QREF, QENC2 in its four input states into QTERM, QDEC2 at its four levels, with and without the reference lines loaded), and is written by ``make stacks``.

.. include:: stacks.rst

Supply from the pad ring
------------------------

VCC is the chip's IOVDD. The kit's supply pads bring IOVDD only into the pad ring, so QTAP carries it to the core. Place a QTAP in the ring in place of a filler at each end of the group it feeds. It continues every ring rail of the kit's sg13g2_io fillers (Metal3 to TopMetal2, and the well and substrate ties) and takes IOVDD on a 13 um TopMetal2 strap from the ring's IOVDD rails to the core edge, where the IOVDD pin is. The strap cuts the ring's IOVSS rail on TopMetal2 only, which the kit's IOVDD pad does too, and IOVSS continues on Metal3 to TopMetal1.

.. list-table:: QTAP
   :header-rows: 1

   * - Pin
     - Layer
     - Where
   * - IOVDD
     - TopMetal2, Metal3 to TopMetal1 and the n-well ties
     - the ring's IOVDD rails, and the strap to the core edge (x 4.5 um to 17.5 um, up to y = 180 um)
   * - IOVSS, VDD, VSS
     - Metal3 to TopMetal2 as the ring carries them
     - the ring's rails

The cell is 22 um by 180 um, the pad height, and its LEF is a pad spacer on the kit's sg13g2_ioSite. One strap can carry a whole group's 136 mA at 10.5 mA/um, under the 16 mA/um that the kit's tech LEF gives TopMetal2, so a group keeps working if one of its two QTAPs is left out, with the larger drop given under the group above. A ring segment of sg13g2_IOPadAnalog, QTAP and sg13g2_IOPadIOVdd is clean in the kit's DRC deck, main and maximal rules (tests/test_qtap_ring.py). Density rules apply to the whole chip and are not run on a segment.

Supply bounce
-------------

Every rising edge on a line draws the line's charging current from VCC, and every falling edge returns it to VEE. A full-scale step puts about 6 mA into QTERM and the line until the reflection returns from the open end, so the group's supply bond wires carry the links' data. The bench bounce (quad/bounce.py) runs the loop's target run on one link of a group while the other seven links on the same QREF send the same symbols at the same instants, which is the worst case for the supply.

.. list-table:: The bounce bench
   :header-rows: 1

   * - Part
     - Model
   * - Link under test
     - as the loop's target run: QARRAY's extraction, the kit's sg13g2_IOPadAnalog at both pads, PRBS7 at 2.5 Gbaud, 10 fF on B1 and B0
   * - Seven more links
     - the extracted QENC2 and QTERM, biased from IREF2, IREF4 and so on to IREF14, each into a channel of its own with the lumped pad
   * - Their decoders
     - not extracted: a current sink of the extracted QDEC2's supply current at the same corner (5.50 mA at tt, 4.63 mA at ss), QDEC2's three reference capacitors as extracted, and the bias load of IREF3, IREF5 and so on to IREF15
   * - Supply
     - VCC and VEE each reach the board through N bond wires of 1 nH and 0.1 Ohm in parallel, without mutual inductance. The pads' IOVDD is VCC, and their IOVSS stays on the board's ground

The bounce is the peak-to-peak of the chip's VCC and VEE from the first compared symbol on. The table comes from design runs of ``python3 -m quad.bounce --wires N`` of 2026-12-21 on the tree of this section, with the extracted cells and the corner headers of the CI sign-off run of commit 85885a2. ``signoff sim signoff/central.toml bounce --corner ss`` on the same tree repeated the row of four wires at ss exactly, in 297 CPU-seconds.

.. list-table:: Eight links sending the same symbols at 2.5 Gbaud
   :header-rows: 1

   * - Bond wires for each of VCC and VEE
     - Corner
     - VCC bounce
     - VEE bounce
     - Errors
     - Eye
   * - 1
     - tt
     - 762 mV
     - 416 mV
     - 49
     - 0
   * - 1
     - ss
     - 646 mV
     - 329 mV
     - 65
     - 0
   * - 2
     - tt
     - 546 mV
     - 308 mV
     - 26
     - 0
   * - 2
     - ss
     - 447 mV
     - 227 mV
     - 49
     - 0
   * - 4
     - tt
     - 401 mV
     - 194 mV
     - 0
     - 0.13 UI
   * - 4
     - ss
     - 304 mV
     - 139 mV
     - 5
     - 0
   * - 8
     - tt
     - 255 mV
     - 120 mV
     - 0
     - 0.19 UI
   * - 12
     - tt
     - 184 mV
     - 91 mV
     - 0
     - 0.44 UI
   * - 12
     - ss
     - 126 mV
     - 56 mV
     - 0
     - 0.19 UI
   * - 16
     - tt
     - 150 mV
     - 78 mV
     - 0
     - 0.69 UI
   * - 16
     - ss
     - 97 mV
     - 41 mV
     - 0
     - 0.19 UI
   * - 32
     - ss
     - 50 mV
     - 22 mV
     - 0
     - 0.50 UI
   * - 64
     - ss
     - 25 mV
     - 13 mV
     - 0
     - 0.56 UI

The bounce does not cancel at the receiver. The references follow VCC at once, while the level at the receiving pad was set by the transmitter's VCC one flight time earlier and is carried against the board's ground. With 64 wires each, where the supply is nearly ideal, the bench gives the loop's own eye at ss (0.56 UI).

Sign-off holds a group to four VCC and four VEE bond wires (rows bounce_errors and bounce_eye). It runs the bench at ss only, where the loop's eye is smallest, because CI has time for one corner of it. The cells as drawn do not meet that budget: in the sign-off run ``signoff run signoff/central.toml`` of 2026-12-21 on commit 5dfaad4, VCC bounces 321 mV and VEE 142 mV at ss, the link makes 4 errors and leaves no eye, and both rows are listed in signoff/pending. Of the counts run without decoupling, only 32 and 64 wires each give an eye of 0.5 UI or more at ss.

A capacitor from VCC to VEE on the chip does not remove the bounce. It makes VEE move with VCC, so the current is shared between both sets of bond wires, and it forms a resonant circuit with them. The runs below add an ideal capacitor (``--decoupling`` in pF, same date and tree). A capacitor of 100 pF made the link worse than none. Only 16 wires each with 1 nF held the loop's own eye at both corners. 1 nF of cap_cmim (1.5 fF/um²) takes 0.67 mm², about four times the group's row of 17 columns of 80 um by 130 um.

.. list-table:: The same with a capacitor from VCC to VEE
   :header-rows: 1

   * - Bond wires for each of VCC and VEE
     - Capacitor
     - Corner
     - VCC bounce
     - VEE bounce
     - Errors
     - Eye
   * - 1
     - 1 nF
     - tt
     - 522 mV
     - 526 mV
     - 5
     - 0
   * - 2
     - 1 nF
     - tt
     - 329 mV
     - 353 mV
     - 0
     - 0.19 UI
   * - 4
     - 100 pF
     - tt
     - 275 mV
     - 385 mV
     - 10
     - 0
   * - 4
     - 1 nF
     - tt
     - 191 mV
     - 211 mV
     - 0
     - 0.31 UI
   * - 4
     - 1 nF
     - ss
     - 140 mV
     - 149 mV
     - 0
     - 0.13 UI
   * - 8
     - 1 nF
     - tt
     - 111 mV
     - 115 mV
     - 0
     - 0.69 UI
   * - 8
     - 1 nF
     - ss
     - 83 mV
     - 82 mV
     - 0
     - 0.19 UI
   * - 16
     - 100 pF
     - ss
     - 159 mV
     - 134 mV
     - 9
     - 0
   * - 16
     - 300 pF
     - ss
     - 97 mV
     - 121 mV
     - 0
     - 0.25 UI
   * - 16
     - 1 nF
     - tt
     - 63 mV
     - 78 mV
     - 0
     - 0.75 UI
   * - 16
     - 1 nF
     - ss
     - 45 mV
     - 61 mV
     - 0
     - 0.56 UI

Two checks back these figures. The runs of one wire at tt and four at ss were repeated with ten time steps a symbol in place of five, and gave the same errors and eyes with the bounce within 1 mV. tests/test_bounce.py steps one extracted link from q = 3 to q = 0 on one VCC bond wire at tt, and VCC dips by 83.7 mV against 82.9 mV by hand (1 nH times the 587 mV step over QTERM's 38.5 Ohm and the 50 Ohm line, in the 80 ps edge of the bits).

Current density
---------------

Sign-off does not check current density, so ``make current-density`` (quad/current_density.py, also run by ``make check``) does. It simulates the operating point at tt of QREF with four links, one in each state q = 0 to 3, reads the current at every device terminal of the extracted cells, pairs each layout device with its netlist device, and solves the resistor network of every net on its drawn metal. Each wire, contact group and via group that carries more than 1 mA is held to the process limits below. Devices that only their position tells apart take the largest current of their group.

.. list-table:: Limits
   :header-rows: 1

   * - Element
     - Limit
   * - Metal1
     - 1 mA/um
   * - Metal2 to Metal5
     - 2 mA/um
   * - TopMetal1, TopMetal2
     - 15 mA/um, 16 mA/um
   * - Cont, Via1 to Via4
     - 0.3 mA, 0.4 mA a cut
   * - TopVia1, TopVia2
     - 1.4 mA, 10 mA a cut (kit's tech LEF)
   * - rppd
     - 1.2 mA/um

.. list-table:: Worst element of each cell at tt (current/limit)
   :header-rows: 1

   * - Cell
     - Worst ratio
     - Where
   * - QTERM
     - 0.03
     - the rails, with QDEC2's supply passed along them
   * - QENC2
     - 6.2
     - the VEE via stack of a current source (2.5 mA through single cuts); the load resistors' heads; the follower's pull-down head 6 % to 12 % over on its Via1 and OUT Metal2 arm
   * - QDEC2
     - 11.9
     - the VEE via stack of the comparator tails (4.8 mA through single cuts) and the 0.3 um VCC and VEE routes

QENC2 and QDEC2 do not meet the limits yet. Their routes were drawn at the router's 0.3 um with single cuts, and the nets that carry milliamps need wide wires and via arrays. This miss is listed in signoff/pending. A trial layout routed every supply terminal and every net over 1 mA as separate strands with via rows, which brought QDEC2 to 0.34 and QENC2 to 1.005. Its wiring capacitance closed the loop's eye at ss at 2.5 Gbaud, to 0.06 UI with QENC2's strands and to 0.38 UI with QDEC2's, against 0.56 UI without them and the 0.5 UI that the loop needs (loop target runs at ss of 2026-12-20 on each layout), so the cells keep their narrow routes until they have more speed margin. The rppd bodies pass, RPD at 0.74 and RFC at 0.70, and so does QTERM's resistor.

Against the kit's pads
----------------------

The table compares one direction of a two-bit link on the central cells with the same two bits on the kit's digital pads (two sg13g2_IOPadOut16mA at the transmitter and two sg13g2_IOPadIn at the receiver). Areas are LEF sizes. QREF is counted as an eighth at each end, since one serves a group of eight links.

ngspice 45 stops a transient through the kit's digital pads in their ESD diodes, so their rate and energy are estimates from the kit's Liberty (sg13g2_io, typ and slow) at an input slew of 0.1 ns into 3 pF, the table point nearest to the 4 pF of the board trace. Into 3 pF the output pad takes 0.94 ns to rise at tt (1.43 ns at ss), so a bit can't be much shorter than 1 ns. Each rising and falling edge pair takes 6.1 pJ and 12.1 pJ inside the pad and 32.7 pJ to charge and discharge 3 pF at 3.3 V, which gives 12.7 pJ a bit for random data, where a quarter of the bits carry such a pair. The link's energy is its supply current at tt from the cell tables above (QENC2 10.9 mA, QDEC2 5.64 mA and an eighth of QREF's own 2.77 mA) at 3.3 V, which flows whatever the data.

.. list-table:: Two bits in one direction at tt
   :header-rows: 1

   * - 
     - Central cells
     - Kit's digital pads
   * - Pads
     - 2 (one at each end)
     - 4
   * - Area of pads and cells
     - 49,200 um² (two pads, QENC2, QTERM, QDEC2 and a quarter of QREF)
     - 57,600 um²
   * - Rate of a pin
     - 5 Gb/s at the specified 2.5 Gbaud; the loop passes up to 5 Gbaud at tt and 2.5 Gbaud at ss
     - about 1 Gb/s (estimate from Liberty)
   * - Energy a bit
     - 11.1 pJ at 5 Gb/s, 5.6 pJ at 10 Gb/s
     - about 12.7 pJ with random data (estimate from Liberty)

Pad limits
----------

The quaternary pin is the pad of a link, with QTERM and QENC2 behind the transmitting pad and QDEC2 behind the receiving one. You must keep the line between 0.8 V and VCC. Below 0.8 V the decoder's input junctions see more than BVEBO (1.0 V minimum) in reverse, and a line held at VEE also draws more than the emitter limit from the encoder's follower.

The figures below were measured by tests/test_pad_limits.py and tests/test_short_circuit.py, which run in ``make check`` on the extracted cells with QREF giving the references. A negative current flows out of the pin.

.. list-table:: Receiving pin (QDEC2) with Q held at a rail
   :header-rows: 1

   * - Corner
     - Q at VCC: current into Q
     - Q at VEE: current into Q
     - Q at VEE: reverse base-emitter voltage
     - Lowest Q with under 1.0 V in reverse
   * - tt (3.3 V, 25 °C)
     - 783.8 uA
     - -43.1 uA
     - 1.503 V
     - 0.505 V
   * - ss (3.0 V, 125 °C)
     - 714.3 uA
     - -35.1 uA
     - 1.371 V
     - 0.375 V
   * - ff (3.6 V, -40 °C)
     - 864.5 uA
     - -53.5 uA
     - 1.704 V
     - 0.705 V

With Q at VCC the input transistors saturate against their cascodes, and the 150 Ohm input resistor holds the pin current under 1 mA. No junction is reverse biased, so VCC is a safe upper limit.

.. list-table:: Transmitting pin (QENC2 and QTERM) shorted to VEE at q = 0
   :header-rows: 1

   * - Corner
     - Current into the short
     - Current in each follower emitter
     - Limit
   * - ff (3.6 V, -40 °C)
     - 44.9 mA
     - 3.18 mA
     - 3 mA an emitter

The follower's limit transistor holds the short-circuit current near the emitter limit but not under it, and the pad's Metal2 carries about 11 mA, so a short to VEE is outside the absolute range. This miss is listed in signoff/pending.

Release 2: ECL row cells
------------------------

jq_eclbuf_1 and jq_eclor2_1 stand in the kit's 3.78 um standard-cell rows beside sg13g2_stdcell cells. Each is three rows high, with VSS at the bottom, VDD at the top and the npn13G2 devices in the middle row, and takes its ECL supply (VCC, VEE) and threshold (VR05 from QREF) on Metal5 tracks of its own, never on the Metal1 rails. The Row template document gives the track plan, with both heights of every track for a cell that stands flipped, and the Row cells document gives the circuits, the layouts and every figure at every corner.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - jq_eclbuf_1
     - jq_eclor2_1
   * - A, B
     - A, ECL input
     - A and B, ECL inputs
   * - X
     - A, ECL output
     - A OR B, ECL output
   * - Y
     -
     - NOT (A OR B), ECL output
   * - VR05
     - threshold, base current only
     - threshold, base current only
   * - VCC, VEE
     - ECL supply on Metal5 tracks
     - ECL supply on Metal5 tracks
   * - VDD, VSS
     - the kit's Metal1 rails; VSS is the substrate
     - the kit's Metal1 rails; VSS is the substrate

An ECL output swings either side of VR05, at its own cell's VCC, and every level must stay 80 mV from VR05. Drive an ECL input only from an ECL output (a QDEC2 output or another ECL row cell), never from a kit tie cell, because a tie puts more than the base-emitter breakdown across the input transistor.

The table compares the cells with the kit's sg13g2_buf_1 and sg13g2_or2_1 at the same corner and load: four inputs of the same cell plus 20 fF, driven with 80 ps edges. The ECL figures are from the extracted cells in the sign-off run ``signoff run signoff/rowcells.toml`` of 2026-12-21, the delays at ss from the one in CI of commit 136dc76 on 2026-12-24, and the kit's from ``make kit-compare`` of 2026-12-21, which simulates the kit's own SPICE netlists (no wiring parasitics). An ECL delay runs from VR05 to VR05, a CMOS delay from half VDD to half VDD, and each is the worst edge and input. An ECL cell draws its current whatever it does, so its power is VCC times its worst VCC current, while a CMOS cell draws energy only when it switches. The last column is the output rate at which the kit's cell would draw as much power as the ECL cell.

.. list-table:: Row cells against the kit's cells
   :header-rows: 1

   * - Cell
     - Area
     - Delay, tt / ss
     - Power or energy, tt / ss
     - Equal-power rate, tt
   * - jq_eclbuf_1
     - 36.96 x 11.34 um (419.1 um²)
     - 23.3 / 29.8 ps
     - 2.93 / 2.21 mW
     -
   * - sg13g2_buf_1
     - 1.92 x 3.78 um (7.26 um²)
     - 136.3 / 202.2 ps
     - 28.3 / 22.5 fJ a transition
     - 104 G transitions/s
   * - jq_eclor2_1
     - 53.76 x 11.34 um (609.6 um²)
     - 28.6 / 38.6 ps
     - 4.01 / 3.02 mW
     -
   * - sg13g2_or2_1
     - 2.40 x 3.78 um (9.07 um²)
     - 175.2 / 269.3 ps
     - 28.8 / 22.9 fJ a transition
     - 139 G transitions/s

The ECL cells are six to seven times faster and about sixty times larger, and they pay for their speed with constant current, so use them only where a signal must be ECL or must be fast. Their own limits hold at tt and ss (delay at most 40 ps and 50 ps, swing at least 160 mV, margin at least 80 mV, current at most 2 mA).

At 3.6 V and 125 °C (the hot corner), a chain of jq_eclor2_1 through X loses a 1 within four gates, because the resistor tail's current, and with it the swing and the leakage, follows VCC. The specification judges the levels at tt and ss only, so this is listed in signoff/pending as the project's row_margin_window, with -175.1 mV against 80 mV. In a check run of the same bench from a full high input (not a sign-off bench), X stood +89 mV over VR05 after one OR and +75 mV after two. Until the cells take a tail source on a bias track, do not put more than one jq_eclor2_1 through X in a path that may run at 3.6 V and 125 °C.
