Curvature after trim
====================

Written by benches/design/compose.py (make curvature) from the schematic of commit 18da179. Each corner and supply end is trimmed at 0 and 100 C on its own ring ratio. The ratio is composed from the bias-core temperature sweeps (design_core_temp, 1 C steps, each core loaded by its ring input) and the ring frequencies against input current at -40, 0, 50, 100 and 125 C (design_ring_freq, each ring alone into its level buffer). The ring tables are taken at each corner's own supply and serve both supply ends of that corner, so the supply ends differ here by the cores alone.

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
     - 2.32 C
     - 125 C
     - -0.65 C
     - +2.32 C
     - 17.4 LSB/C
     - 2.1718
     - 2.651 and 2.687 uA
   * - typical
     - 1.20 V
     - 3.12 C
     - 125 C
     - -0.57 C
     - +3.12 C
     - 17.4 LSB/C
     - 2.1654
     - 2.660 and 2.704 uA
   * - typical
     - 1.32 V
     - 3.88 C
     - 125 C
     - -0.48 C
     - +3.88 C
     - 17.3 LSB/C
     - 2.1601
     - 2.668 and 2.718 uA
   * - slow
     - 1.08 V
     - 5.28 C
     - 125 C
     - -2.17 C
     - +5.28 C
     - 16.2 LSB/C
     - 2.4234
     - 2.400 and 2.161 uA
   * - slow
     - 1.32 V
     - 6.78 C
     - 125 C
     - -2.09 C
     - +6.78 C
     - 16.3 LSB/C
     - 2.4102
     - 2.416 and 2.188 uA
   * - fast
     - 1.08 V
     - 1.64 C
     - 123 C
     - -1.31 C
     - -1.60 C
     - 14.9 LSB/C
     - 1.8875
     - 2.961 and 3.441 uA
   * - fast
     - 1.32 V
     - 1.10 C
     - -40 C
     - -1.10 C
     - -0.07 C
     - 15.5 LSB/C
     - 1.8778
     - 2.980 and 3.479 uA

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
     - 2.25 C
     - -40 C
     - -2.25 C
     - +1.22 C
     - 16.9 LSB/C
     - 2.1718
     - 2.651 and 2.687 uA
   * - typical
     - 1.20 V
     - 2.16 C
     - -40 C
     - -2.16 C
     - +1.99 C
     - 17.0 LSB/C
     - 2.1654
     - 2.660 and 2.704 uA
   * - typical
     - 1.32 V
     - 2.73 C
     - 125 C
     - -2.07 C
     - +2.73 C
     - 17.0 LSB/C
     - 2.1601
     - 2.668 and 2.718 uA
   * - slow
     - 1.08 V
     - 4.23 C
     - -40 C
     - -4.23 C
     - +2.85 C
     - 15.3 LSB/C
     - 2.4234
     - 2.400 and 2.161 uA
   * - slow
     - 1.32 V
     - 4.33 C
     - 125 C
     - -4.11 C
     - +4.33 C
     - 15.4 LSB/C
     - 2.4102
     - 2.416 and 2.188 uA
   * - fast
     - 1.08 V
     - 1.78 C
     - 124 C
     - -1.56 C
     - -1.75 C
     - 14.8 LSB/C
     - 1.8875
     - 2.961 and 3.441 uA
   * - fast
     - 1.32 V
     - 1.35 C
     - -40 C
     - -1.35 C
     - -0.23 C
     - 15.5 LSB/C
     - 1.8778
     - 2.980 and 3.479 uA
