.. Written by python3 -m quad.celltable (make celltables) from the benches of a sign-off run.

.. list-table:: QENC2 with QTERM: levels at the pad, supply current, delay and highest rate
   :header-rows: 1

   * - Corner
     - q = 0
     - q = 1
     - q = 2
     - q = 3
     - Current
     - Worst delay
     - Highest rate
   * - tt (3.3 V, 25 °C)
     - 2.446 V
     - 2.251 V
     - 2.055 V
     - 1.860 V
     - 10.91 mA
     - 74.8 ps
     - 6.4 Gbaud
   * - ss (3.0 V, 125 °C)
     - 2.221 V
     - 2.036 V
     - 1.853 V
     - 1.669 V
     - 8.97 mA
     - 97.0 ps
     - 5 Gbaud

.. list-table:: QDEC2: references it reads, switching, supply current, delay and highest rate
   :header-rows: 1

   * - Corner
     - VR05
     - VR15
     - VR25
     - Worst switching offset
     - Current
     - Worst delay
     - Highest rate
   * - tt (3.3 V, 25 °C)
     - 2.347 V
     - 2.154 V
     - 1.960 V
     - 24.7 mV
     - 5.64 mA
     - 66.7 ps
     - 8 Gbaud
   * - ss (3.0 V, 125 °C)
     - 2.130 V
     - 1.945 V
     - 1.757 V
     - 49.7 mV
     - 4.76 mA
     - 86.8 ps
     - 8 Gbaud

.. list-table:: QREF: references, reference current and supply current
   :header-rows: 1

   * - Corner
     - VR05
     - VR15
     - VR25
     - Each IREF line
     - Current, IREF lines loaded
   * - tt (3.3 V, 25 °C)
     - 2.347 V
     - 2.154 V
     - 1.960 V
     - 25.1 uA
     - 2.77 mA
   * - ss (3.0 V, 125 °C)
     - 2.130 V
     - 1.945 V
     - 1.757 V
     - 21.8 uA
     - 2.28 mA

.. list-table:: QTERM: source impedance at the pad, measured with QENC2 in each input state from 10 MHz to 1.25 GHz
   :header-rows: 1

   * - Corner
     - Least
     - Greatest
   * - tt (3.3 V, 25 °C)
     - 44.5 Ohm
     - 46.6 Ohm
   * - ss (3.0 V, 125 °C)
     - 52.0 Ohm
     - 55.5 Ohm
