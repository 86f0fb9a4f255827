Corner crossings
================

Each block's shortest bench was run once at corners that the locked limits leave out (startup for
the bias cores and the start-up circuit, ring_frequency for the rings and level buffers). The corners
are those of benches/crossings.toml. The runs are on the core as drawn and extracted by Magic (capacitance only), level buffers as schematic, circuit sources xschem, spice and layout of commit 26946aa without uncommitted changes there.
They were written by make crossings (mk/sweeps.mk) on 2026-12-27 07:10 UTC, with an ngspice
cpu time of 2947.54 s.

.. list-table::
   :header-rows: 1

   * - Case
     - Process, passives, supply, temperature
     - Rows
     - Outcome
   * - slow_cold_fast_rc
     - ss, res bcs, cap bcs, 1.08 V, -40 C
     - startup_ptat 0.9592839 us (met), startup_const 0.7044089 us (met), ptat_frequency 47.76492 MHz (met)
     - every block works, 3 rows met
   * - fast_hot_low
     - ff, res bcs, cap bcs, 1.08 V, 125 C
     - startup_ptat 0.767169 us (met), startup_const 0.8239467 us (met), ptat_frequency 89.57042 MHz (met)
     - every block works, 3 rows met
   * - fast_hot_slow_rc
     - ff, res wcs, cap wcs, 1.32 V, 125 C
     - startup_ptat 1.229785 us (met), startup_const 0.8672351 us (met), ptat_frequency 45.49121 MHz (met)
     - every block works, 3 rows met
   * - typical_slow_rc
     - tt, res wcs, cap wcs, 1.2 V, 27 C
     - startup_ptat 0.9074444 us (met), startup_const 0.8846081 us (met), ptat_frequency 40.36186 MHz (met)
     - every block works, 3 rows met
   * - typical_fast_rc
     - tt, res bcs, cap bcs, 1.2 V, 27 C
     - startup_ptat 0.7748043 us (met), startup_const 0.7699202 us (met), ptat_frequency 64.37989 MHz (met)
     - every block works, 3 rows met

slow_cold_fast_rc
-----------------

::

   startup slow_cold_fast_rc temp=-40.0 vdd=1.08: ptat_us=0.95928, const_us=0.70441, both_us=0.95928, ptat_ua=2.595, ptat_op_ua=2.5953, ptat_op_error_pct=-0.0098869, ptat_sense_v=1.0721, const_ua=3.7899, const_op_ua=3.79, const_op_error_pct=-0.0023406, const_sense_v=1.056
   ring_frequency slow_cold_fast_rc temp=-40.0 vdd=1.08: ptat_first=1.5198e-06, ptat_last=1.8338e-06, ref_first=1.521e-06, ref_last=1.7881e-06, f_ptat_mhz=47.765, f_ref_mhz=29.945
   row startup_ptat, met on the schematic: 0.9592839 us (at most 2) at slow_cold_fast_rc temp=-40.0 vdd=1.08
   row startup_const, met on the schematic: 0.7044089 us (at most 2) at slow_cold_fast_rc temp=-40.0 vdd=1.08
   row ptat_frequency, met on the schematic: 47.76492 MHz (at most 100) at slow_cold_fast_rc temp=-40.0 vdd=1.08

fast_hot_low
------------

::

   startup fast_hot_low temp=125.0 vdd=1.08: ptat_us=0.76717, const_us=0.82395, both_us=0.82395, ptat_ua=4.7183, ptat_op_ua=4.7181, ptat_op_error_pct=0.003608, ptat_sense_v=1.063, const_ua=3.011, const_op_ua=3.011, const_op_error_pct=0.00089573, const_sense_v=1.0431
   ring_frequency fast_hot_low temp=125.0 vdd=1.08: ptat_first=1.506e-06, ptat_last=1.6735e-06, ref_first=1.5196e-06, ref_last=1.8322e-06, f_ptat_mhz=89.57, f_ref_mhz=25.593
   row startup_ptat, met on the schematic: 0.767169 us (at most 2) at fast_hot_low temp=125.0 vdd=1.08
   row startup_const, met on the schematic: 0.8239467 us (at most 2) at fast_hot_low temp=125.0 vdd=1.08
   row ptat_frequency, met on the schematic: 89.57042 MHz (at most 100) at fast_hot_low temp=125.0 vdd=1.08

fast_hot_slow_rc
----------------

::

   startup fast_hot_slow_rc temp=125.0 vdd=1.32: ptat_us=1.2298, const_us=0.86724, both_us=1.2298, ptat_ua=3.246, ptat_op_ua=3.246, ptat_op_error_pct=-0.00056114, ptat_sense_v=1.3026, const_ua=2.0576, const_op_ua=2.0574, const_op_error_pct=0.0093042, const_sense_v=1.2849
   ring_frequency fast_hot_slow_rc temp=125.0 vdd=1.32: ptat_first=1.5207e-06, ptat_last=1.8504e-06, ref_first=1.5276e-06, ref_last=2.1471e-06, f_ptat_mhz=45.491, f_ref_mhz=12.914
   row startup_ptat, met on the schematic: 1.229785 us (at most 2) at fast_hot_slow_rc temp=125.0 vdd=1.32
   row startup_const, met on the schematic: 0.8672351 us (at most 2) at fast_hot_slow_rc temp=125.0 vdd=1.32
   row ptat_frequency, met on the schematic: 45.49121 MHz (at most 100) at fast_hot_slow_rc temp=125.0 vdd=1.32

typical_slow_rc
---------------

::

   startup typical_slow_rc temp=27.0 vdd=1.2: ptat_us=0.90744, const_us=0.88461, both_us=0.90744, ptat_ua=2.2118, ptat_op_ua=2.2121, ptat_op_error_pct=-0.014478, ptat_sense_v=1.1891, const_ua=2.1033, const_op_ua=2.103, const_op_error_pct=0.014101, const_sense_v=1.1746
   ring_frequency typical_slow_rc temp=27.0 vdd=1.2: ptat_first=1.5082e-06, ptat_last=1.8798e-06, ref_first=1.5028e-06, ref_last=1.9606e-06, f_ptat_mhz=40.362, f_ref_mhz=17.476
   row startup_ptat, met on the schematic: 0.9074444 us (at most 2) at typical_slow_rc temp=27.0 vdd=1.2
   row startup_const, met on the schematic: 0.8846081 us (at most 2) at typical_slow_rc temp=27.0 vdd=1.2
   row ptat_frequency, met on the schematic: 40.36186 MHz (at most 100) at typical_slow_rc temp=27.0 vdd=1.2

typical_fast_rc
---------------

::

   startup typical_fast_rc temp=27.0 vdd=1.2: ptat_us=0.7748, const_us=0.76992, both_us=0.7748, ptat_ua=3.4576, ptat_op_ua=3.4575, ptat_op_error_pct=0.0025422, ptat_sense_v=1.1883, const_ua=3.2953, const_op_ua=3.2949, const_op_error_pct=0.010911, const_sense_v=1.1701
   ring_frequency typical_fast_rc temp=27.0 vdd=1.2: ptat_first=1.5144e-06, ptat_last=1.7474e-06, ref_first=1.5231e-06, ref_last=1.8095e-06, f_ptat_mhz=64.38, f_ref_mhz=27.935
   row startup_ptat, met on the schematic: 0.7748043 us (at most 2) at typical_fast_rc temp=27.0 vdd=1.2
   row startup_const, met on the schematic: 0.7699202 us (at most 2) at typical_fast_rc temp=27.0 vdd=1.2
   row ptat_frequency, met on the schematic: 64.37989 MHz (at most 100) at typical_fast_rc temp=27.0 vdd=1.2
