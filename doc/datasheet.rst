junctionquad central cells
==========================

The central cells send two binary ECL bits through one pad as one four-level signal. QENC2 drives the line through QTERM at the transmitting pad, QDEC2 reads it at the receiving pad against the three references of QREF, and every level is referred to the shared VCC (the chip's IOVDD, 3.0 V to 3.6 V). This page gives the timing of the encoder and the decoder, the loop through a board channel, and what you need to connect the quaternary pin safely.

The loop is specified at 2.5 Gbaud (5 Gb/s a pin) at the typical and the slow corner.

Decoder
-------

QDEC2 compares q against VR05, VR15 and VR25 in three comparators, restores constant levels for the partial results b01, b02 and b1 in three current switches, takes b0 as the minimum of b01 and b02 on two wired emitters against a half-current level, and drives B1 and B0 through followers at the binary ECL levels (VR05 plus and minus 0.1 V). It draws 5.6 mA at tt.

The delay of a transition runs from q crossing the reference that sets the output's final value (VR15 for B1, the last reference passed for B0) to the output crossing VR05. The input moves between levels with 80 ps edges (20 % of a 2.5 Gbaud symbol), and each output drives 10 fF. The table gives the worst of the 12 level transitions, from the bench dec_tran of the sign-off run ``signoff run signoff/central.toml`` of 2026-12-20 on the extracted cell.

.. list-table:: QDEC2 delay over the 12 level transitions
   :header-rows: 1

   * - Corner
     - Worst delay
     - Worst rising output
     - Worst falling output
     - Limit
   * - tt (3.3 V, 25 °C)
     - 69.1 ps (q 3 to 1, B1 falling)
     - 67.0 ps
     - 69.1 ps
     - 100 ps
   * - ss (3.0 V, 125 °C)
     - 87.9 ps (q 2 to 1, B1 falling)
     - 78.9 ps
     - 87.9 ps
     - 100 ps

Eight decoders on one QREF that switch together from q = 0 to q = 3 and back move the references by at most 4.6 mV at tt and 4.4 mV at ss (bench ref_switch, same run), because every QDEC2 decouples VR05, VR15 and VR25 to VCC with about 0.7 pF each.

Encoder
-------

QENC2 drives the line through QTERM onto the transmitting pad. The delay of a transition runs from the later of the changing bits crossing VR05 to the pad crossing the middle of its old and new levels. The bits move with 80 ps edges, half a step either side of VR05. The pad carries a lumped model of the kit's sg13g2_IOPadAnalog (benches/pad_lumped.spice), which stands in for the kit's netlist in this bench because sign-off takes every subcircuit that a deck instantiates as a cell. tests/test_pad_model.py compares the two pads in AC and DC, and tests/test_encdelay.py times the transition q 2 to 1 again with the kit's own pad netlist and ngspice's measurement (77.9 ps against 73.8 ps at tt).

.. list-table:: QENC2 delay over the 12 level transitions (enc_tran, ``signoff run signoff/central.toml`` of 2026-12-20)
   :header-rows: 1

   * - Corner
     - Worst delay
     - Worst rising pad
     - Worst falling pad
     - Limit
   * - tt (3.3 V, 25 °C)
     - 73.8 ps (q 2 to 1, pad rising)
     - 73.8 ps
     - 71.6 ps
     - 100 ps
   * - ss (3.0 V, 125 °C)
     - 88.9 ps (q 2 to 1, pad rising)
     - 88.9 ps
     - 77.7 ps
     - 100 ps

Rates
-----

Each rate comes from the ladder 0.5, 1, 1.6, 2, 2.5, 3.2, 4, 5, 6.4 and 8 Gbaud, run upward. The rate given is the highest that passes together with every rate below it. A rung passes when the recovered bits are bit-exact over a full PRBS7 period (x^7 + x^6 + 1, seed 0x7F, b1 and b0 from consecutive bit pairs, edges 20 % of a symbol) at the centre of the widest error-free sampling window, and that window is at least 0.5 of a symbol wide. The checker samples B1 and B0 against VR05 at 16 phases a symbol and finds the latency once, within 0 to 8 symbols.

For a cell alone, enc_tran and dec_tran run the ladder after their delays. QENC2 drives QTERM and the kit's pad, and ideal slicers read the pad against the references. QDEC2 reads an ideal four-level source stepping around its references.

.. list-table:: Highest rate of each cell alone (``signoff run signoff/central.toml`` of 2026-12-20)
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

For the supply offset, two QARRAY copies form the link, and the transmitter's VCC moves 25 mV above and then below the receiver's. The receiving array's encoder is held at q = 0 and the transmitting array's decoder input at the level of q = 0.

.. list-table:: Loop at 2.5 Gbaud, and its highest rate (loop, ``signoff run signoff/central.toml`` of 2026-12-20)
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
     - 0.69 UI
     - 0
     - 5 Gbaud
   * - ss
     - 0
     - 0.56 UI
     - 0.31 UI
     - 0.50 UI
     - 0
     - 2.5 Gbaud

The specification asks for no errors and an eye of at least 0.5 UI at 2.5 Gbaud, no errors with either offset, and a highest rate of at least 2.5 Gbaud. The offsets count errors only. With the transmitter's VCC 25 mV up at ss, the eye narrows to 0.31 UI without an error, because every level that QENC2 sends moves up with its own VCC while the receiver's references stay. Keep both ends of a link on one VCC.

.. figure:: eye_tt.svg

   The receiving pad at 2.5 Gbaud at tt, folded over two symbols, with the receiver's VR05, VR15 and VR25. Drawn by ``make eyes`` (quad/eye.py) from the loop's run at the target rate.

.. figure:: eye_ss.svg

   The same at ss.

Each rung is one ngspice run of 135 symbols (8 before the first compared symbol, then a whole PRBS7 period) at five time steps a symbol. At tt the loop's eleven runs took 1793 s together (the target 162 s, the two offsets 252 s and 262 s, the rungs from 252 s at 0.5 Gbaud down to 68 s at 6.4 Gbaud), and at ss its eight runs took 1036 s, each on one core of a machine that ran the other benches beside it. An offset run, with two arrays, takes about 1.6 times as long as the target run.

Headroom
--------

Every npn13G2 that conducts 10 uA or more stays under 1.5 V Vce and above -0.3 V Vcb (0.3 V forward) at five corners: tt, ss, ff, hot (3.6 V, 125 °C, bcs) and cold (3.0 V, -40 °C, wcs). Hot gives the largest Vce, because VBE is lowest there, and cold the least headroom. The paper asks for more, a collector never below its base, and the last column shows where the cells give that up. The table comes from the headroom bench of the sign-off run of 2026-12-20 (QREF, QENC2 in its four input states into QTERM, QDEC2 at its four levels, with and without the reference lines loaded), and is written by ``make stacks``.

.. include:: stacks.rst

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
     - 43.2 mA
     - 3.09 mA
     - 3 mA an emitter

The follower's limit transistor holds the short-circuit current near the emitter limit but not under it, and the pad's Metal2 carries about 11 mA, so a short to VEE is outside the absolute range. This miss is listed in signoff/pending.
