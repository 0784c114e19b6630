.. Written by python3 -m quad.stacks (make stacks) from the headroom bench of a sign-off run.

.. list-table:: Worst Vce and Vcb of conducting npn13G2 in each stack
   :header-rows: 1

   * - Cell
     - Stack
     - Worst Vce (corner)
     - Margin to 1.5 V
     - Worst Vcb (corner)
     - Margin to -0.3 V
     - Collector never below base
   * - QREF
     - bandgap and VX generator
     - 1.425 V (hot)
     - 75 mV
     - -0.079 V (cold)
     - 221 mV
     - no
   * - QREF
     - bias diode
     - 0.826 V (cold)
     - 674 mV
     - 0.000 V (tt)
     - 300 mV
     - yes
   * - QREF
     - replica loads, cascodes and sources
     - 1.385 V (ff)
     - 115 mV
     - -0.142 V (cold)
     - 158 mV
     - no
   * - QREF
     - reference buffers, input pairs
     - 1.439 V (hot)
     - 61 mV
     - -0.241 V (cold)
     - 59 mV
     - no
   * - QREF
     - reference buffers, second stages
     - 1.331 V (hot)
     - 169 mV
     - -0.111 V (cold)
     - 189 mV
     - no
   * - QREF
     - replica followers
     - 1.213 V (cold)
     - 287 mV
     - -0.150 V (ff)
     - 150 mV
     - no
   * - QREF
     - reference output followers
     - 1.355 V (ff)
     - 145 mV
     - -0.039 V (cold)
     - 261 mV
     - no
   * - QENC2
     - bias servo
     - 1.391 V (hot)
     - 109 mV
     - -0.098 V (cold)
     - 202 mV
     - no
   * - QENC2
     - output follower
     - 1.289 V (ff)
     - 211 mV
     - -0.271 V (ff)
     - 29 mV
     - no
   * - QENC2
     - bias chain
     - 1.443 V (ff)
     - 57 mV
     - 0.230 V (ss)
     - 530 mV
     - yes
   * - QENC2
     - input buffers
     - 1.462 V (hot)
     - 38 mV
     - -0.242 V (hot)
     - 58 mV
     - no
   * - QENC2
     - weighted switches
     - 1.311 V (ff)
     - 189 mV
     - -0.240 V (cold)
     - 60 mV
     - no
   * - QDEC2
     - output followers
     - 1.133 V (ff)
     - 367 mV
     - 0.000 V (ff)
     - 300 mV
     - yes
   * - QDEC2
     - bias servo
     - 1.303 V (hot)
     - 197 mV
     - -0.197 V (cold)
     - 103 mV
     - no
   * - QDEC2
     - bias chains and input bias
     - 1.252 V (ff)
     - 248 mV
     - -0.065 V (cold)
     - 235 mV
     - no
   * - QDEC2
     - partial-result switches
     - 1.352 V (hot)
     - 148 mV
     - -0.177 V (hot)
     - 123 mV
     - no
   * - QDEC2
     - comparators
     - 1.111 V (hot)
     - 389 mV
     - -0.248 V (hot)
     - 52 mV
     - no
   * - QDEC2
     - wired minimum and b1 stage
     - 1.459 V (hot)
     - 41 mV
     - -0.251 V (hot)
     - 49 mV
     - no
   * - bench
     - follower fixture into QTERM
     - 1.340 V (cold)
     - 160 mV
     - -0.281 V (hot)
     - 19 mV
     - no
   * - bench
     - reference-current loads
     - 0.826 V (cold)
     - 674 mV
     - 0.000 V (tt)
     - 300 mV
     - yes
