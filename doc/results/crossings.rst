Corner crossings
================

Each block's shortest bench was run once at corners that the locked limits leave out (startup for
the bias cores and the start-up circuit, ring_frequency for the rings and level buffers). The corners
are those of benches/crossings.toml. The runs are on the schematic with estimated wire loads, netlists build/netlist/*.spice of digest 4cbf922881f3, circuit of commit 54035f9.
They were written by make crossings (mk/sweeps.mk) on 2026-12-25 15:03 UTC, with an ngspice
cpu time of 1413.84 s.

.. list-table::
   :header-rows: 1

   * - Case
     - Process, passives, supply, temperature
     - Rows
     - Outcome
   * - slow_cold_fast_rc
     - ss, res bcs, cap bcs, 1.08 V, -40 C
     - startup_ptat not measured, startup_const not measured, ptat_frequency not measured
     - no figures from startup (Error: Transient op failed), ring_frequency (Error: Transient op failed)
   * - fast_hot_low
     - ff, res bcs, cap bcs, 1.08 V, 125 C
     - startup_ptat 0.8171829 us (met), startup_const 0.7588043 us (met), ptat_frequency 71.52325 MHz (met)
     - every block works, 3 rows met
   * - fast_hot_slow_rc
     - ff, res wcs, cap wcs, 1.32 V, 125 C
     - startup_ptat 0.8046422 us (met), startup_const 0.8208984 us (met), ptat_frequency 43.28018 MHz (met)
     - every block works, 3 rows met
   * - typical_slow_rc
     - tt, res wcs, cap wcs, 1.2 V, 27 C
     - startup_ptat 0.9928186 us (met), startup_const 0.8620234 us (met), ptat_frequency 38.44453 MHz (met)
     - every block works, 3 rows met
   * - typical_fast_rc
     - tt, res bcs, cap bcs, 1.2 V, 27 C
     - startup_ptat 0.9165285 us (met), startup_const 0.7407188 us (met), ptat_frequency 49.95953 MHz (met)
     - every block works, 3 rows met

slow_cold_fast_rc
-----------------

::

   startup slow_cold_fast_rc temp=-40.0 vdd=1.08: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 8 more; see build/sim_records/crossings_slow_cold_fast_rc/spec/startup/slow_cold_fast_rc_temp_-40.0_vdd_1.08/run.log
   ring_frequency slow_cold_fast_rc temp=-40.0 vdd=1.08: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/sim_records/crossings_slow_cold_fast_rc/spec/ring_frequency/slow_cold_fast_rc_temp_-40.0_vdd_1.08/run.log
   row startup_ptat, not measured: 1 of 1 runs gave no value: at slow_cold_fast_rc temp=-40.0 vdd=1.08, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 8 more; see build/sim_records/crossings_slow_cold_fast_rc/spec/startup/slow_cold_fast_rc_temp_-40.0_vdd_1.08/run.log
   row startup_const, not measured: 1 of 1 runs gave no value: at slow_cold_fast_rc temp=-40.0 vdd=1.08, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 8 more; see build/sim_records/crossings_slow_cold_fast_rc/spec/startup/slow_cold_fast_rc_temp_-40.0_vdd_1.08/run.log
   row ptat_frequency, not measured: 1 of 1 runs gave no value: at slow_cold_fast_rc temp=-40.0 vdd=1.08, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/sim_records/crossings_slow_cold_fast_rc/spec/ring_frequency/slow_cold_fast_rc_temp_-40.0_vdd_1.08/run.log

fast_hot_low
------------

::

   startup fast_hot_low temp=125.0 vdd=1.08: ptat_us=0.81718, const_us=0.7588, both_us=0.81718, ptat_ua=4.2474, ptat_op_ua=4.2472, ptat_op_error_pct=0.0041449, ptat_sense_v=1.0655, const_ua=3.194, const_op_ua=3.1939, const_op_error_pct=0.0030067, const_sense_v=1.0482
   ring_frequency fast_hot_low temp=125.0 vdd=1.08: ptat_first=1.5095e-06, ptat_last=1.9289e-06, ref_first=1.5184e-06, ref_last=2.1417e-06, f_ptat_mhz=71.523, f_ref_mhz=24.064
   row startup_ptat, met on the schematic: 0.8171829 us (at most 2) at fast_hot_low temp=125.0 vdd=1.08
   row startup_const, met on the schematic: 0.7588043 us (at most 2) at fast_hot_low temp=125.0 vdd=1.08
   row ptat_frequency, met on the schematic: 71.52325 MHz (at most 100) at fast_hot_low temp=125.0 vdd=1.08

fast_hot_slow_rc
----------------

::

   startup fast_hot_slow_rc temp=125.0 vdd=1.32: ptat_us=0.80464, const_us=0.8209, both_us=0.8209, ptat_ua=3.5184, ptat_op_ua=3.5184, ptat_op_error_pct=0.002436, ptat_sense_v=1.3052, const_ua=2.1783, const_op_ua=2.1782, const_op_error_pct=0.003924, const_sense_v=1.2903
   ring_frequency fast_hot_slow_rc temp=125.0 vdd=1.32: ptat_first=1.5131e-06, ptat_last=2.2063e-06, ref_first=1.5047e-06, ref_last=2.7468e-06, f_ptat_mhz=43.28, f_ref_mhz=12.076
   row startup_ptat, met on the schematic: 0.8046422 us (at most 2) at fast_hot_slow_rc temp=125.0 vdd=1.32
   row startup_const, met on the schematic: 0.8208984 us (at most 2) at fast_hot_slow_rc temp=125.0 vdd=1.32
   row ptat_frequency, met on the schematic: 43.28018 MHz (at most 100) at fast_hot_slow_rc temp=125.0 vdd=1.32

typical_slow_rc
---------------

::

   startup typical_slow_rc temp=27.0 vdd=1.2: ptat_us=0.99282, const_us=0.86202, both_us=0.99282, ptat_ua=2.4232, ptat_op_ua=2.4231, ptat_op_error_pct=0.0028813, ptat_sense_v=1.1917, const_ua=2.1547, const_op_ua=2.1547, const_op_error_pct=0.00091986, const_sense_v=1.1807
   ring_frequency typical_slow_rc temp=27.0 vdd=1.2: ptat_first=1.5067e-06, ptat_last=2.287e-06, ref_first=1.5626e-06, ref_last=2.5295e-06, f_ptat_mhz=38.445, f_ref_mhz=15.515
   row startup_ptat, met on the schematic: 0.9928186 us (at most 2) at typical_slow_rc temp=27.0 vdd=1.2
   row startup_const, met on the schematic: 0.8620234 us (at most 2) at typical_slow_rc temp=27.0 vdd=1.2
   row ptat_frequency, met on the schematic: 38.44453 MHz (at most 100) at typical_slow_rc temp=27.0 vdd=1.2

typical_fast_rc
---------------

::

   startup typical_fast_rc temp=27.0 vdd=1.2: ptat_us=0.91653, const_us=0.74072, both_us=0.91653, ptat_ua=3.0227, ptat_op_ua=3.0226, ptat_op_error_pct=0.0033038, ptat_sense_v=1.1912, const_ua=3.4107, const_op_ua=3.4105, const_op_error_pct=0.0050584, const_sense_v=1.1763
   ring_frequency typical_fast_rc temp=27.0 vdd=1.2: ptat_first=1.5154e-06, ptat_last=2.1159e-06, ref_first=1.5311e-06, ref_last=2.1164e-06, f_ptat_mhz=49.96, f_ref_mhz=25.624
   row startup_ptat, met on the schematic: 0.9165285 us (at most 2) at typical_fast_rc temp=27.0 vdd=1.2
   row startup_const, met on the schematic: 0.7407188 us (at most 2) at typical_fast_rc temp=27.0 vdd=1.2
   row ptat_frequency, met on the schematic: 49.95953 MHz (at most 100) at typical_fast_rc temp=27.0 vdd=1.2
