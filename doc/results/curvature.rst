Curvature after trim
====================

Written by benches/design/compose.py (make curvature) from the schematic. Each corner and supply end is trimmed at 0 and 100 C on its own ring ratio, composed from the bias-core temperature sweeps (design_core_temp, 1 C steps, each core loaded by its ring input) and the ring frequencies against input current and temperature (design_ring_freq, each ring alone into its level buffer).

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
     - 1.25 C
     - -40 C
     - +1.25 C
     - -0.16 C
     - 13.2 LSB/C
     - 2.2005
     - 2.688 and 2.690 uA
   * - typical
     - 1.20 V
     - 0.97 C
     - -40 C
     - +0.97 C
     - -0.79 C
     - 13.1 LSB/C
     - 2.2002
     - 2.693 and 2.694 uA
   * - typical
     - 1.32 V
     - 1.16 C
     - 125 C
     - +0.33 C
     - -1.16 C
     - 12.9 LSB/C
     - 2.2000
     - 2.696 and 2.698 uA
   * - slow
     - 1.08 V
     - 0.45 C
     - 125 C
     - -0.14 C
     - -0.45 C
     - 12.6 LSB/C
     - 2.2601
     - 2.388 and 2.319 uA
   * - slow
     - 1.32 V
     - 0.97 C
     - 125 C
     - +0.52 C
     - -0.97 C
     - 13.1 LSB/C
     - 2.2646
     - 2.396 and 2.326 uA
   * - fast
     - 1.08 V
     - 1.28 C
     - -40 C
     - +1.28 C
     - -0.85 C
     - 12.7 LSB/C
     - 2.1168
     - 3.059 and 3.182 uA
   * - fast
     - 1.32 V
     - 1.40 C
     - 125 C
     - +0.09 C
     - -1.40 C
     - 12.2 LSB/C
     - 2.1169
     - 3.068 and 3.190 uA

The same with both rings held at their 27 C tables, so that only the cores and the rings' frequency against current enter:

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
     - 2.11 C
     - 125 C
     - -1.17 C
     - -2.11 C
     - 11.6 LSB/C
     - 2.2005
     - 2.688 and 2.690 uA
   * - typical
     - 1.20 V
     - 1.73 C
     - 125 C
     - -0.46 C
     - -1.73 C
     - 12.3 LSB/C
     - 2.2002
     - 2.693 and 2.694 uA
   * - typical
     - 1.32 V
     - 1.45 C
     - 125 C
     - -0.06 C
     - -1.45 C
     - 12.6 LSB/C
     - 2.2000
     - 2.696 and 2.698 uA
   * - slow
     - 1.08 V
     - 2.36 C
     - 125 C
     - -1.57 C
     - -2.36 C
     - 11.0 LSB/C
     - 2.2601
     - 2.388 and 2.319 uA
   * - slow
     - 1.32 V
     - 1.81 C
     - 125 C
     - -0.48 C
     - -1.81 C
     - 12.3 LSB/C
     - 2.2646
     - 2.396 and 2.326 uA
   * - fast
     - 1.08 V
     - 1.92 C
     - 125 C
     - -0.52 C
     - -1.92 C
     - 11.9 LSB/C
     - 2.1168
     - 3.059 and 3.182 uA
   * - fast
     - 1.32 V
     - 1.50 C
     - 125 C
     - -0.03 C
     - -1.50 C
     - 12.2 LSB/C
     - 2.1169
     - 3.068 and 3.190 uA
