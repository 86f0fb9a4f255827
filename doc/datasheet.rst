Anotherm temperature sensor
===========================

Anotherm is an on-die temperature sensor for IHP SG13G2 at 1.2 V. Two current-starved ring oscillators share one supply. The PTAT ring is starved by the current of a weak-inversion beta multiplier, and the reference ring by the near-constant current of a strong-inversion beta multiplier. The control logic counts PTAT-ring edges during a window of 2^N reference-ring cycles (N = 11, near 100 us), so the code is the ratio of the two ring frequencies times 2^N. Supply and process move both rings alike and cancel to first order in the ratio. The host trims the code at 0 and 100 C.

The analog part (both bias cores, their start-up circuit and both rings) is drawn in one Magic cell, anotherm_core, of 431 by 188 um. The level buffers into the logic are schematic, and the logic is SystemVerilog.

.. image:: plots/ratio.png

Figures
-------

Every row is measured from -40 to 125 C at the slow, typical and fast corners, each at its own supply (slow 1.08 V, -40 C; typical 1.2 V, 27 C; fast 1.32 V, 125 C), unless the condition says otherwise. "Extracted core" is the drawn core with its extracted capacitance and the level buffers as schematic. "Model" is the Python model with parameters from block runs of the extracted core at the same corner, sample and supply. "CI of commit X" is the sign-off run of ``make test`` on a fresh clone of that commit (26946aa, 2026-12-27); "signoff sim" names one bench run, and "make X" the target that wrote a record in doc/results.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Run
     - View
   * - Supply
     - vdda and vddd
     - 1.08 to 1.32 V
     -
     -
     -
   * - Temperature range
     -
     - -40 to 125 C
     -
     -
     -
   * - Error after two-point trim
     - nominal devices, typical, slow, fast
     - 2.90, 3.98, 1.56 C, missed at slow
     - within 3.0 C (stretch 1.5 C)
     - CI of commit 26946aa, model bench
     - model
   * - Error after two-point trim
     - nominal devices, other supply ends: typical 1.08 and 1.32 V, slow 1.32 V, fast 1.08 V
     - 2.43 and 2.78, 5.64, 1.46 C, missed at slow
     - within 3.0 C
     - CI of commit 26946aa, model bench
     - model
   * - Error after two-point trim
     - five mismatch samples a corner, each trimmed alone: typical, slow, fast
     - 1.88 to 5.32, 3.82 to 4.93, 1.56 to 3.49 C, missed
     - within 3.0 C
     - CI of commit 26946aa, model bench (doc/results/mismatch.rst)
     - model
   * - Error after two-point trim
     - nominal devices, 14 temperatures: typical, slow, fast
     - 3.25, 3.98, 1.51 C
     - within 3.0 C
     - make sweep (doc/results/sweep_*.txt)
     - extracted core
   * - Supply shift
     - 1.08 to 1.32 V at 27 C: typical, slow, fast
     - 0.205, 0.219, 0.061 C
     - at most 2.0 C (stretch 0.5 C)
     - CI of commit 26946aa, supply bench
     - extracted core
   * - Supply shift
     - 1.08 to 1.32 V at 27 C, trimmed at its own supply: slow transistors with fast passives (1.08 V), fast transistors with slow passives (1.32 V)
     - 0.118, 0.512 C
     - at most 2.0 C
     - signoff sim supply, 2026-12-27
     - extracted core
   * - Reading against supply
     - span of the reading at 27 C over 1.08, 1.14, 1.20, 1.26 and 1.32 V: typical, slow, fast
     - 0.255, 0.226, 0.241 C
     -
     - make supply-sweep (doc/results/supply_sweep.txt)
     - extracted core
   * - Ripple shift
     - 30 mV square at 156.25 MHz, 100 ps edges, through 5 ohm, ratio read over 2 us after the first 1 us under the ripple, typical: -40, 27, 125 C
     - 0.035, 0.0005, 0.007 C
     - at most 0.5 C
     - CI of commit 26946aa, ripple bench
     - extracted core
   * - Ring lock to the ripple
     - at the four crossings of a ring harmonic with the ripple, typical
     - 0.73 to 1.44 C, missed
     - at most 0.5 C (design review C8)
     - make ripple-crossings
     - schematic, first stage load
   * - Start-up
     - both bias cores within 1% of their final current after enable, worst: typical, slow, fast
     - 0.95, 1.22, 1.00 us
     - at most 2 us
     - CI of commit 26946aa, startup bench
     - extracted core
   * - Analog power
     - converting, typical, 27 C
     - 55.2 uW
     - at most 100 uW
     - CI of commit 26946aa, power bench
     - extracted core
   * - Noise
     - quantization and reference-current noise of one 100 us conversion, from 10 Hz: typical, slow, fast
     - 0.120, 0.097, 0.152 C rms, missed at typical and fast
     - at most 0.1 C rms
     - make sweep-model
     - model
   * - Noise
     - as above, from 1 mHz, an estimate from .noise
     - 0.185, 0.149, 0.237 C rms
     -
     - make sweep-model
     - model
   * - Conversion time
     - start edge to done, 2^11 window and 64 guard cycles of the reference ring, each corner at its own supply
     - 76 to 119 us
     -
     - make sweep (reference ring 17.8 to 27.9 MHz)
     - extracted core
   * - Conversion time
     - as above, over 1.08 to 1.32 V at every corner
     - 63 to 143 us
     -
     - CI of commit 26946aa, model bench at both supply ends (reference ring 14.8 to 33.7 MHz)
     - model
   * - Code range
     - -40 to 125 C: typical, slow, fast
     - 3136 to 7215, 3241 to 6895, 3121 to 7260
     - 14 bits
     - make sweep-model
     - model
   * - Code slope
     - least from -40 to 125 C: typical, slow, fast
     - 21.7, 21.4, 21.1 LSB/C
     -
     - make sweep
     - extracted core
   * - Monotonic code
     - least rise between 1 C steps at 1.08 and 1.32 V: typical, slow, fast
     - 21.8 and 23.2, 20.6 and 22.0, 22.5 and 23.3 LSB
     - at least 0.5 LSB
     - CI of commit 26946aa, model bench
     - model
   * - Conversion on transistors
     - code against 2^N times the ratio over the same window, N = 4: typical, slow, fast
     - 0.25, 0.32, 0.27 LSB
     - within 2 LSB
     - CI of commit 26946aa, conversion bench
     - extracted core with the logic
   * - Model against transistors
     - ratio at -25, 45 and 100 C, in C at the trimmed slope: typical, slow, fast
     - 0.035, 0.053, 0.036 C
     - within 0.5 C
     - CI of commit 26946aa, agreement bench
     - model; extracted core
   * - PTAT ring frequency
     - highest at both supply ends
     - 89.6 MHz (fast, 125 C, 1.08 V)
     - at most 100 MHz
     - CI of commit 26946aa, ring_frequency bench
     - extracted core
   * - Area
     - analog core
     - 431 by 188 um, 81,112 um2
     -
     - layout/anotherm_core.tcl
     - layout
   * - Area
     - control logic, placed at 30% utilisation
     - 7,566 um2 of cells in a block of 34,939 um2
     -
     - signoff sim flow, 2026-12-26
     - routed layout
   * - Logic timing
     - worst slack with a 5% derate, clk at 100 MHz: setup at slow, fast; hold at slow, fast
     - 5.588, 6.425 ns; 0.273, 0.117 ns
     - at least 0
     - CI of commit 26946aa, flow bench
     - routed layout, OpenRCX extraction

The error after trim is set by the curvature of the ratio. The model splits it into the share of the cores' current ratio and the share that the rings add. At typical the cores' current ratio alone leaves 1.31 C and the rings' share is 1.59 C (model, make sweep-model). The noise is set by flicker noise of the bias cores. Both are measured misses that the redesign for accuracy addresses (doc/design_review.rst, D1 to D5).

.. image:: plots/trim_error.png

The thin lines are the mismatch samples of the CI run of commit 26946aa (doc/results/mismatch_errors_*.txt), each trimmed alone. The reading against supply below is from whole circuits on transistors at 27 C, each corner trimmed at its own supply.

.. image:: plots/supply.png

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdda, vddd
     - supply
     - 1.08 to 1.32 V. vdda feeds the analog blocks and vddd the logic. They are one net at the top and separate pins so that analog power can be measured.
   * - vss
     - ground
     - common ground and substrate
   * - en
     - input
     - 1 powers the bias cores and rings. 0 aborts a conversion and clears every clock domain of the logic.
   * - rst_n
     - input
     - asynchronous reset of the logic, active low
   * - start
     - input
     - high for one or more clk cycles, synchronous to clk; its rising edge starts a conversion
   * - clk
     - input
     - logic clock, 10 to 100 MHz
   * - code[13:0]
     - output
     - PTAT-ring edges counted during 2^N reference-ring cycles, saturating at 16383; 0 marks an aborted conversion
   * - done
     - output
     - high from the end of a conversion until the next start, reset or en low

Conversion
----------

The host raises en and waits for the bias cores to start, at most 2 us. A rising edge of start in clk starts a conversion. The logic clears done and code, waits for the flags of the previous conversion to leave the synchronisers, and passes a request into the reference-ring domain. That domain acknowledges, lets 64 reference cycles pass as a guard, and then holds the window open for 2^N reference cycles. The PTAT-ring domain counts its own edges while the synchronised window is high. Once both domains report the window closed, the count is loaded into code and done rises. A conversion takes about 2^N + 64 reference cycles plus a few clk and ring cycles: 76 to 119 us over the corners at their own supplies, and 63 to 143 us over 1.08 to 1.32 V, from 33.7 MHz of the reference ring at fast, -40 C, 1.08 V to 14.8 MHz at slow, 125 C, 1.32 V (model).

en low during a conversion ends it with code 0 and done high. A watchdog of 65,535 clk cycles (655 us at 100 MHz, 6.6 ms at 10 MHz) ends a conversion whose ring has stopped in the same way.

Trim
----

The host converts at two known temperatures, 0 and 100 C, and keeps both codes (code0, code100). A later code is read as

   T = 100 C x (code - code0) / (code100 - code0)

The slope is near 21 LSB/C, so one LSB is about 0.05 C.

Operating limits
----------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply, vdda and vddd
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - clk
     - 10 to 100 MHz
   * - en high before start
     - at least 2 us
