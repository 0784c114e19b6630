junctionquad central cells
==========================

The central cells send two binary ECL bits through one pad as one four-level signal. QENC2 drives the line through QTERM at the transmitting pad, QDEC2 reads it at the receiving pad against the three references of QREF, and every level is referred to the shared VCC (the chip's IOVDD, 3.0 V to 3.6 V). The tables of levels, delays and rates per cell come with the loop bench. This page gives what you need to connect the quaternary pin safely.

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
     - 65.7 uA
     - -91.1 uA
     - 1.574 V
     - 0.575 V
   * - ss (3.0 V, 125 °C)
     - 77.2 uA
     - -73.5 uA
     - 1.460 V
     - 0.465 V
   * - ff (3.6 V, -40 °C)
     - 59.3 uA
     - -113.5 uA
     - 1.763 V
     - 0.765 V

With Q at VCC the input transistors saturate but no junction is reverse biased, so VCC is a safe upper limit.

.. list-table:: Transmitting pin (QENC2 and QTERM) shorted to VEE at q = 0
   :header-rows: 1

   * - Corner
     - Current into the short
     - Current in each follower emitter
     - Limit
   * - ff (3.6 V, -40 °C)
     - 43.1 mA
     - 3.08 mA
     - 3 mA an emitter

The follower's limit transistor holds the short-circuit current near the emitter limit but not under it, and the pad's Metal2 carries about 11 mA, so a short to VEE is outside the absolute range. This miss is listed in signoff/pending.
