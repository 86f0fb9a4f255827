Curvature after trim
====================

Written by benches/design/compose.py (make curvature) from the schematic. Each corner and supply end is trimmed at 0 and 100 C on its own ring ratio. The ratio is composed from the bias-core temperature sweeps (design_core_temp, 1 C steps, each core loaded by its ring input) and the ring frequencies against input current at -40, 0, 50, 100 and 125 C (design_ring_freq, each ring alone into its level buffer). The ring tables are taken at each corner's own supply and serve both supply ends of that corner, so the supply ends differ here by the cores alone.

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
     - 1.54 C
     - 125 C
     - +0.64 C
     - +1.54 C
     - 18.5 LSB/C
     - 2.2488
     - 2.591 and 2.537 uA
   * - typical
     - 1.20 V
     - 2.18 C
     - 125 C
     - +0.71 C
     - +2.18 C
     - 18.5 LSB/C
     - 2.2392
     - 2.601 and 2.557 uA
   * - typical
     - 1.32 V
     - 2.82 C
     - 125 C
     - +0.78 C
     - +2.82 C
     - 18.4 LSB/C
     - 2.2308
     - 2.610 and 2.576 uA
   * - slow
     - 1.08 V
     - 4.64 C
     - 125 C
     - -0.82 C
     - +4.64 C
     - 17.0 LSB/C
     - 2.4033
     - 2.232 and 2.028 uA
   * - slow
     - 1.32 V
     - 5.84 C
     - 125 C
     - -0.76 C
     - +5.84 C
     - 16.9 LSB/C
     - 2.3843
     - 2.250 and 2.062 uA
   * - fast
     - 1.08 V
     - 5.35 C
     - 125 C
     - -0.55 C
     - -5.35 C
     - 13.3 LSB/C
     - 2.0798
     - 3.089 and 3.265 uA
   * - fast
     - 1.32 V
     - 4.08 C
     - 125 C
     - -0.38 C
     - -4.08 C
     - 14.7 LSB/C
     - 2.0643
     - 3.111 and 3.312 uA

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
     - 0.94 C
     - -40 C
     - -0.94 C
     - +0.33 C
     - 18.4 LSB/C
     - 2.2488
     - 2.591 and 2.537 uA
   * - typical
     - 1.20 V
     - 0.95 C
     - 125 C
     - -0.87 C
     - +0.95 C
     - 18.4 LSB/C
     - 2.2392
     - 2.601 and 2.557 uA
   * - typical
     - 1.32 V
     - 1.56 C
     - 125 C
     - -0.80 C
     - +1.56 C
     - 18.4 LSB/C
     - 2.2308
     - 2.610 and 2.576 uA
   * - slow
     - 1.08 V
     - 2.87 C
     - -40 C
     - -2.87 C
     - +2.28 C
     - 16.3 LSB/C
     - 2.4033
     - 2.232 and 2.028 uA
   * - slow
     - 1.32 V
     - 3.48 C
     - 125 C
     - -2.75 C
     - +3.48 C
     - 16.3 LSB/C
     - 2.3843
     - 2.250 and 2.062 uA
   * - fast
     - 1.08 V
     - 5.54 C
     - 125 C
     - -0.81 C
     - -5.54 C
     - 13.1 LSB/C
     - 2.0798
     - 3.089 and 3.265 uA
   * - fast
     - 1.32 V
     - 4.27 C
     - 125 C
     - -0.63 C
     - -4.27 C
     - 14.5 LSB/C
     - 2.0643
     - 3.111 and 3.312 uA
