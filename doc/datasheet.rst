junctionquad central cells
==========================

The central cells send two binary ECL bits through one pad as one four-level signal. QENC2 drives the line through QTERM at the transmitting pad, QDEC2 reads it at the receiving pad against the three references of QREF, and every level is referred to the shared VCC (the chip's IOVDD, 3.0 V to 3.6 V). The tables of levels and rates per cell come with the loop bench. This page gives the decoder's timing and what you need to connect the quaternary pin safely.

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
