Corner crossings
================

Each block's shortest bench was run once at corners that the locked limits leave out (startup for
the bias cores and the start-up circuit, ring_frequency for the rings and level buffers). The corners
are those of benches/crossings.toml. The runs are on the schematic with estimated wire loads, netlists build/netlist/*.spice of digest d4a8d500f07b, circuit of commit 21b4d39.
They were written by make crossings (mk/sweeps.mk) on 2026-12-25 16:48 UTC, with an ngspice
cpu time of 1649.54 s.

.. list-table::
   :header-rows: 1

   * - Case
     - Process, passives, supply, temperature
     - Rows
     - Outcome
   * - slow_cold_fast_rc
     - ss, res bcs, cap bcs, 1.08 V, -40 C
     - startup_ptat 1.240065 us (met), startup_const 0.8089602 us (met), ptat_frequency 38.14125 MHz (met)
     - every block works, 3 rows met
   * - fast_hot_low
     - ff, res bcs, cap bcs, 1.08 V, 125 C
     - startup_ptat 0.8171658 us (met), startup_const 0.758795 us (met), ptat_frequency 71.52053 MHz (met)
     - every block works, 3 rows met
   * - fast_hot_slow_rc
     - ff, res wcs, cap wcs, 1.32 V, 125 C
     - startup_ptat 0.8047169 us (met), startup_const 0.8208429 us (met), ptat_frequency 43.2778 MHz (met)
     - every block works, 3 rows met
   * - typical_slow_rc
     - tt, res wcs, cap wcs, 1.2 V, 27 C
     - startup_ptat 0.9923539 us (met), startup_const 0.8614544 us (met), ptat_frequency 38.44291 MHz (met)
     - every block works, 3 rows met
   * - typical_fast_rc
     - tt, res bcs, cap bcs, 1.2 V, 27 C
     - startup_ptat 0.9164436 us (met), startup_const 0.7404034 us (met), ptat_frequency 49.9582 MHz (met)
     - every block works, 3 rows met

slow_cold_fast_rc
-----------------

::

   startup slow_cold_fast_rc temp=-40.0 vdd=1.08: ptat_us=1.2401, const_us=0.80896, both_us=1.2401, ptat_ua=2.2698, ptat_op_ua=2.2698, ptat_op_error_pct=4.773e-05, ptat_sense_v=1.0748, const_ua=3.9279, const_op_ua=3.9278, const_op_error_pct=0.0022194, const_sense_v=1.0624
   ring_frequency slow_cold_fast_rc temp=-40.0 vdd=1.08: ptat_first=1.5114e-06, ptat_last=1.9047e-06, ref_first=1.5107e-06, ref_last=1.7928e-06, f_ptat_mhz=38.141, f_ref_mhz=28.36
   row startup_ptat, met on the schematic: 1.240065 us (at most 2) at slow_cold_fast_rc temp=-40.0 vdd=1.08
   row startup_const, met on the schematic: 0.8089602 us (at most 2) at slow_cold_fast_rc temp=-40.0 vdd=1.08
   row ptat_frequency, met on the schematic: 38.14125 MHz (at most 100) at slow_cold_fast_rc temp=-40.0 vdd=1.08

fast_hot_low
------------

::

   startup fast_hot_low temp=125.0 vdd=1.08: ptat_us=0.81717, const_us=0.7588, both_us=0.81717, ptat_ua=4.2474, ptat_op_ua=4.2473, ptat_op_error_pct=0.0041534, ptat_sense_v=1.0655, const_ua=3.194, const_op_ua=3.1939, const_op_error_pct=0.0030726, const_sense_v=1.0482
   ring_frequency fast_hot_low temp=125.0 vdd=1.08: ptat_first=1.5095e-06, ptat_last=1.7192e-06, ref_first=1.5184e-06, ref_last=1.8508e-06, f_ptat_mhz=71.521, f_ref_mhz=24.064
   row startup_ptat, met on the schematic: 0.8171658 us (at most 2) at fast_hot_low temp=125.0 vdd=1.08
   row startup_const, met on the schematic: 0.758795 us (at most 2) at fast_hot_low temp=125.0 vdd=1.08
   row ptat_frequency, met on the schematic: 71.52053 MHz (at most 100) at fast_hot_low temp=125.0 vdd=1.08

fast_hot_slow_rc
----------------

::

   startup fast_hot_slow_rc temp=125.0 vdd=1.32: ptat_us=0.80472, const_us=0.82084, both_us=0.82084, ptat_ua=3.5185, ptat_op_ua=3.5184, ptat_op_error_pct=0.002503, ptat_sense_v=1.3052, const_ua=2.1783, const_op_ua=2.1782, const_op_error_pct=0.0037102, const_sense_v=1.2903
   ring_frequency fast_hot_slow_rc temp=125.0 vdd=1.32: ptat_first=1.5134e-06, ptat_last=1.86e-06, ref_first=1.5046e-06, ref_last=2.1671e-06, f_ptat_mhz=43.278, f_ref_mhz=12.077
   row startup_ptat, met on the schematic: 0.8047169 us (at most 2) at fast_hot_slow_rc temp=125.0 vdd=1.32
   row startup_const, met on the schematic: 0.8208429 us (at most 2) at fast_hot_slow_rc temp=125.0 vdd=1.32
   row ptat_frequency, met on the schematic: 43.2778 MHz (at most 100) at fast_hot_slow_rc temp=125.0 vdd=1.32

typical_slow_rc
---------------

::

   startup typical_slow_rc temp=27.0 vdd=1.2: ptat_us=0.99235, const_us=0.86145, both_us=0.99235, ptat_ua=2.4232, ptat_op_ua=2.4231, ptat_op_error_pct=0.002937, ptat_sense_v=1.1917, const_ua=2.1547, const_op_ua=2.1547, const_op_error_pct=0.0013452, const_sense_v=1.1807
   ring_frequency typical_slow_rc temp=27.0 vdd=1.2: ptat_first=1.5062e-06, ptat_last=1.8964e-06, ref_first=1.5621e-06, ref_last=2.0777e-06, f_ptat_mhz=38.443, f_ref_mhz=15.515
   row startup_ptat, met on the schematic: 0.9923539 us (at most 2) at typical_slow_rc temp=27.0 vdd=1.2
   row startup_const, met on the schematic: 0.8614544 us (at most 2) at typical_slow_rc temp=27.0 vdd=1.2
   row ptat_frequency, met on the schematic: 38.44291 MHz (at most 100) at typical_slow_rc temp=27.0 vdd=1.2

typical_fast_rc
---------------

::

   startup typical_fast_rc temp=27.0 vdd=1.2: ptat_us=0.91644, const_us=0.7404, both_us=0.91644, ptat_ua=3.0227, ptat_op_ua=3.0226, ptat_op_error_pct=0.0030148, ptat_sense_v=1.1912, const_ua=3.4107, const_op_ua=3.4105, const_op_error_pct=0.0041861, const_sense_v=1.1763
   ring_frequency typical_fast_rc temp=27.0 vdd=1.2: ptat_first=1.5152e-06, ptat_last=1.8154e-06, ref_first=1.5307e-06, ref_last=1.8429e-06, f_ptat_mhz=49.958, f_ref_mhz=25.624
   row startup_ptat, met on the schematic: 0.9164436 us (at most 2) at typical_fast_rc temp=27.0 vdd=1.2
   row startup_const, met on the schematic: 0.7404034 us (at most 2) at typical_fast_rc temp=27.0 vdd=1.2
   row ptat_frequency, met on the schematic: 49.9582 MHz (at most 100) at typical_fast_rc temp=27.0 vdd=1.2
