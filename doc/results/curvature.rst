Curvature after trim
====================

Written by benches/design/compose.py (make curvature) from the schematic of commit 97605df. Each corner and supply end is trimmed at 0 and 100 C on its own ring ratio. The ratio is composed from the bias-core temperature sweeps (design_core_temp, 1 C steps, each core loaded by its ring input) and the ring frequencies against input current at -40, 0, 50, 100 and 125 C (design_ring_freq, each ring alone into its level buffer). The ring tables are taken at each corner's own supply and serve both supply ends of that corner, so the supply ends differ here by the cores alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Worst error after trim
     - At
     - Error at -40 C
     - Error at 125 C
     - Lowest slope, N = 11
     - Ratio at 27 C
     - Core currents at 27 C
   * - typical
     - 1.08 V
     - 2.26 C
     - -40 C
     - +2.26 C
     - +1.27 C
     - 21.9 LSB/C
     - 2.2294
     - 2.672 and 2.639 uA
   * - typical
     - 1.20 V
     - 2.31 C
     - -40 C
     - +2.31 C
     - +1.89 C
     - 21.7 LSB/C
     - 2.2261
     - 2.690 and 2.660 uA
   * - typical
     - 1.32 V
     - 2.49 C
     - 125 C
     - +2.34 C
     - +2.49 C
     - 21.9 LSB/C
     - 2.2229
     - 2.705 and 2.678 uA
   * - slow
     - 1.08 V
     - 3.84 C
     - 125 C
     - +1.83 C
     - +3.84 C
     - 21.9 LSB/C
     - 2.4214
     - 2.379 and 2.143 uA
   * - slow
     - 1.32 V
     - 4.97 C
     - 125 C
     - +1.82 C
     - +4.97 C
     - 22.0 LSB/C
     - 2.4140
     - 2.409 and 2.178 uA
   * - fast
     - 1.08 V
     - 1.73 C
     - 63 C
     - -0.04 C
     - -1.40 C
     - 18.9 LSB/C
     - 1.9831
     - 3.037 and 3.362 uA
   * - fast
     - 1.32 V
     - 1.53 C
     - 62 C
     - +0.09 C
     - -0.24 C
     - 19.4 LSB/C
     - 1.9787
     - 3.074 and 3.411 uA

The same with both rings held at their 27 C table, which leaves the cores and the rings' frequency against current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Worst error after trim
     - At
     - Error at -40 C
     - Error at 125 C
     - Lowest slope, N = 11
     - Ratio at 27 C
     - Core currents at 27 C
   * - typical
     - 1.08 V
     - 0.84 C
     - 65 C
     - +0.75 C
     - +0.17 C
     - 22.2 LSB/C
     - 2.2294
     - 2.672 and 2.639 uA
   * - typical
     - 1.20 V
     - 0.79 C
     - -40 C
     - +0.79 C
     - +0.76 C
     - 22.3 LSB/C
     - 2.2261
     - 2.690 and 2.660 uA
   * - typical
     - 1.32 V
     - 1.34 C
     - 125 C
     - +0.82 C
     - +1.34 C
     - 22.5 LSB/C
     - 2.2229
     - 2.705 and 2.678 uA
   * - slow
     - 1.08 V
     - 1.32 C
     - 125 C
     - +0.03 C
     - +1.32 C
     - 22.0 LSB/C
     - 2.4214
     - 2.379 and 2.143 uA
   * - slow
     - 1.32 V
     - 2.43 C
     - 125 C
     - +0.05 C
     - +2.43 C
     - 22.0 LSB/C
     - 2.4140
     - 2.409 and 2.178 uA
   * - fast
     - 1.08 V
     - 1.85 C
     - 62 C
     - -0.30 C
     - -1.56 C
     - 18.8 LSB/C
     - 1.9831
     - 3.037 and 3.362 uA
   * - fast
     - 1.32 V
     - 1.65 C
     - 61 C
     - -0.18 C
     - -0.41 C
     - 19.2 LSB/C
     - 1.9787
     - 3.074 and 3.411 uA
