Curvature after trim
====================

Written by benches/design/compose.py (make curvature) from the schematic of commit 6116da3. Each corner and supply end is trimmed at 0 and 100 C on its own ring ratio. The ratio is composed from the bias-core temperature sweeps (design_core_temp, 1 C steps, each core loaded by its ring input) and the ring frequencies against input current at -40, 0, 50, 100 and 125 C (design_ring_freq, each ring alone into its level buffer). The ring tables are taken at each corner's own supply and serve both supply ends of that corner, so the supply ends differ here by the cores alone.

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
     - 2.25 C
     - 125 C
     - -0.64 C
     - +2.25 C
     - 17.5 LSB/C
     - 2.1835
     - 2.651 and 2.673 uA
   * - typical
     - 1.20 V
     - 3.04 C
     - 125 C
     - -0.56 C
     - +3.04 C
     - 17.5 LSB/C
     - 2.1787
     - 2.660 and 2.687 uA
   * - typical
     - 1.32 V
     - 3.81 C
     - 125 C
     - -0.48 C
     - +3.81 C
     - 17.5 LSB/C
     - 2.1746
     - 2.668 and 2.700 uA
   * - slow
     - 1.08 V
     - 5.26 C
     - 125 C
     - -2.13 C
     - +5.26 C
     - 16.3 LSB/C
     - 2.4330
     - 2.400 and 2.151 uA
   * - slow
     - 1.32 V
     - 6.75 C
     - 125 C
     - -2.05 C
     - +6.75 C
     - 16.3 LSB/C
     - 2.4232
     - 2.416 and 2.175 uA
   * - fast
     - 1.08 V
     - 1.74 C
     - 124 C
     - -1.33 C
     - -1.71 C
     - 14.9 LSB/C
     - 1.9004
     - 2.961 and 3.418 uA
   * - fast
     - 1.32 V
     - 1.12 C
     - -40 C
     - -1.12 C
     - -0.20 C
     - 15.5 LSB/C
     - 1.8932
     - 2.980 and 3.452 uA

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
     - 2.24 C
     - -40 C
     - -2.24 C
     - +1.16 C
     - 16.9 LSB/C
     - 2.1835
     - 2.651 and 2.673 uA
   * - typical
     - 1.20 V
     - 2.16 C
     - -40 C
     - -2.16 C
     - +1.92 C
     - 17.0 LSB/C
     - 2.1787
     - 2.660 and 2.687 uA
   * - typical
     - 1.32 V
     - 2.67 C
     - 125 C
     - -2.08 C
     - +2.67 C
     - 17.1 LSB/C
     - 2.1746
     - 2.668 and 2.700 uA
   * - slow
     - 1.08 V
     - 4.22 C
     - -40 C
     - -4.22 C
     - +2.82 C
     - 15.4 LSB/C
     - 2.4330
     - 2.400 and 2.151 uA
   * - slow
     - 1.32 V
     - 4.29 C
     - 125 C
     - -4.10 C
     - +4.29 C
     - 15.5 LSB/C
     - 2.4232
     - 2.416 and 2.175 uA
   * - fast
     - 1.08 V
     - 1.88 C
     - 124 C
     - -1.58 C
     - -1.85 C
     - 14.8 LSB/C
     - 1.9004
     - 2.961 and 3.418 uA
   * - fast
     - 1.32 V
     - 1.38 C
     - -40 C
     - -1.38 C
     - -0.36 C
     - 15.5 LSB/C
     - 1.8932
     - 2.980 and 3.452 uA
