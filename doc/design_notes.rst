Design notes
============

Each design failure met while building the first circuit is listed with its cause and fix. Figures are from the schematic unless stated otherwise, and each names the bench that gave it.

Bias cores
----------

Supply sensitivity without cascodes
   The first cut of both cores had no cascodes. From 1.08 to 1.32 V at typical, 27 C, the PTAT output rose 6.8% and the constant output 14.9% (exploratory operating-point runs). The NMOS mirror device of each core has its drain on the PMOS diode, so its drain-source voltage follows vdda one for one. That device was cascoded with a wide-swing bias (a narrow diode fed by a 1/8 copy of the pair current), and the output devices got PMOS cascodes. The NMOS cascode alone brought the PTAT branch to 0.17%. The remaining change is in the output devices, and the two cores now move alike (review_core_supply, see the results table).

Output device in triode
   The first PMOS cascode bias of the PTAT output was a diode of the same current density as the output pair, so the output device had 40 mV of drain-source voltage and the output current followed the cascode bias by 17%. The bias diode was made narrow and long (0.15/4 um) so that it sits about 0.17 V deeper than the output device.

Mirror drain voltage of the PTAT core
   A first cascode bias diode in strong inversion put the mirror drains near 0.25 V at 27 C and 0.38 V at 125 C. The diode-side cascode then left saturation and the two branches differed enough to lower the PTAT current by a third. The bias diode length was chosen from a sweep (8 um), which keeps the drains between 0.08 and 0.16 V from -40 to 125 C. A 3% mismatch between the branch currents remains at typical, 27 C (review_ptat_op), because the two mirror drains differ by 14 mV in weak inversion.

Temperature sweep of the PTAT core
   After the injectors were changed, review_ptat_temp stopped with 'timestep too small' at node pgc or pgp: its fresh operating point at each temperature failed at typical, -40 C, and at slow from -40 to 5 C. A 1e12 ohm shunt on the gate nodes cured typical only, and a start-up transient at each temperature stopped the same way. The bench now sweeps temperature in one DC run from 125 C down in 5 C steps, so each point starts from the last (1.5 s a corner).

Start-up
--------

Release on an absolute current
   The first start-up pulled its sense node down with an en-gated long NMOS stack. That stack carries about 1.1 uA at fast, -40 C, more than the sense copy of the PTAT current, so the sense node stayed at 0.5 V, the injectors never let go and the PTAT core ran 47% high. The pull-down is now a 1/8 mirror copy of the core's own NMOS gate, compared with a 1/2 copy of the PMOS gate, so release depends on a current ratio of 4 and not on an absolute current.

Slow settling of the PTAT core
   With the PTAT pair unit at 64/2 um (inversion coefficient 0.1) the gate node carried about 10 pF and the core took 1.0 us after enable to settle within 1% at typical, 27 C. The widths were halved (inversion coefficient about 0.2), which brought the figure to 0.7 us at typical and 0.87 us at slow, -40 C, 1.08 V.

Off-state leakage of the injectors
   The first injectors were single 0.5/1 um devices of the same type as their node. At fast, 1.32 V, 125 C the NMOS injector on the PTAT gate node leaked 0.98% of that node's current (review_off_leakage), ten times the allowed 0.1%. Long-channel devices of this kit have the lower threshold (0.12 V at L = 1 um against 0.31 V at L = 0.13 um, fast, 125 C). A stacked pair of minimum-length NMOS injectors brought the leakage down, but the start-up bench then stopped with 'timestep too small' at the release edge. Each injector is now of the type opposite to its node, in series with a device gated by en or its inverse: a PMOS pulls the PMOS gate node down and an NMOS pulls the NMOS gate node up. Once released, each injector's gate sits beyond its source, so it is held off with a reverse gate voltage. The worst device on a core node now leaks 0.011% of that node's current (the enable shunt of the PTAT core) and the worst injector 0.004% (review_off_leakage, fast).

Whole circuit
-------------

Run time of the conversion bench
   An 8 us whole-circuit run at reltol 1e-4 took about 18 minutes, which does not fit the CI aim. The code is compared with the ratio of the very edges that the logic saw, so the bench runs at reltol 1e-3.

Benches at the 200 ps and 50 ps steps
   The supply bench at fast stopped with 'timestep too small' at 1.89 us of the 0 C trim run (node vdda) with a 200 ps step limit. At 100 ps it runs (263 s on a loaded machine). The supply ends at 100 ps and at 25 ps agree to 0.01% of the ratio (fast, 27 C: ratio change -1.64% in both), so the step does not set the figure. The ripple bench first took separate rippled and quiet runs. At 20 ps each took about 13 minutes; at 200 ps and reltol 1e-3 the shift at 27 C moved from -0.14 to +0.24 C, so the step error was larger than the effect. It now simulates a rippled and a quiet copy in one run, which share one time grid so that most of the step error cancels in the shift. At 50 ps that run took over 30 minutes on a loaded machine, so the step limit went to 100 ps. At 27 C, typical, the shift then reads -0.11 C (a run of the deck without its trims, scaled by the slope of the 50 ps run) against -0.13 C at 50 ps and -0.14 C from the separate 20 ps runs, and the rippled run took 573 s with seven other simulations on the machine. Holding the rippled copy disabled during the trim runs, through a 1e12 ohm enable resistor, left the trim figures unchanged (slope 93.558 against 93.556 C per unit ratio) but made their operating points converge only by ngspice's transient fallback, so both copies run in the trims.

First planted fault
   The first planted circuit fault swapped en and its inverse on the start-up injectors. The injectors then fought the enable shunts, but the core still started (0.47 us at fast), and at typical, -40 C the operating point failed, so the fault did not show as a clean start-up failure. It was replaced by series devices of the PTAT injectors held off, which a wrong rail label makes. The PTAT core then leaves zero current by leakage only; the start-up bench reads the whole run (3.0 us at -40 and 27 C, 2.95 us at 125 C, typical, against at most 2 us).

Fixed stop time of the conversion bench
   The bench first stopped at 6.3 us, shortly after done at typical. At slow the reference ring is slower, its guard of 64 cycles ends later, and the window opened at 5.95 us and never closed within the run (first full signoff run). The bench now stops 50 ns after done rises, and a conversion that never ends runs to 12 us, where the measurement reports the missing edge.

Supply shift at fast
   Open. The supply bench reads 3.13 C at fast against at most 2 C, with 0.42 C at typical and 1.65 C at slow (signoff run of 2026-12-25). At fast, 27 C the ratio falls 1.64% from 1.08 to 1.32 V. The core output currents alone change their ratio by -0.21% (vmeters in the running circuit: PTAT 3.037 to 3.075 uA, constant 3.362 to 3.411 uA), so most of the shift is in the rings. Both rings alone at fast, 27 C, fed from ideal currents and loaded by their level buffers (diagnostic decks, not kept):

   .. list-table::
      :header-rows: 1

      * - Ring currents
        - Stage load
        - Ratio change, 1.08 to 1.32 V
      * - 3.037 and 3.362 uA, as in the circuit
        - as drawn in the schematic
        - -1.42%
      * - 3.2 uA in both
        - as drawn
        - -0.27%
      * - 3.037 and 3.362 uA
        - load capacitor doubled
        - -1.18%
      * - 3.2 uA in both
        - load capacitor doubled
        - -0.07%

   The supply term cancels in the ratio only while both rings run at one current. At fast the two cores differ by 10% at 27 C, and the part of the shift that follows from that difference does not shrink with a larger stage load, so it does not come from the part of the stage delay that the current does not set; the starve devices are the likely seat, which no run here has shown yet. A larger load removes the rest. The fix belongs with the corner work: starve devices whose current does not follow their drain voltage (longer or cascoded), or core currents that stay equal at 27 C over the corners. The row stands in signoff/pending with its figure.

Start-up bench on the ring currents
   The start-up bench timed the voltage across each core's resistor, which is the branch current and not the current that reaches the ring, so a core that settled to a wrong value passed. It now reads the input node of each ring and turns it into current through a replica of the ring input diode (1/2 um, as xmnb in ring5 and ring11) outside the circuit, swept at the bench temperature; the replica must follow that device when the ring is resized. A fresh operating point with en high failed at slow, -40 C, so the bench sweeps temperature down from 130 C to the bench temperature in one DC run and compares the final transient current with that point. On the first circuit the worst figures are 1.31 us (PTAT, slow, -40 C) and 1.01 us (constant, slow, 125 C), against 1.08 and 0.84 us by the old measure (signoff sim of 2026-12-25, schematic).

Rework of the rings and cores
-----------------------------

Open. A rework of the rings, the bias cores and the benches for the review of the first circuit (C1 to C8) was committed as 6bd120d and 028b4fe and taken back in the next commit, because its ripple bench did not run. The circuit of this tree is the first circuit; of the rework only the start-up bench (above), the ring_frequency bench and the measurement code they use were kept. What the rework contained and what it measured (schematic, ``signoff sim`` of 2026-12-25 on its own tree):

.. list-table::
   :header-rows: 1

   * - Part
     - Change
     - Figure
   * - rings (C1, C5)
     - one stage cell and one bias cell placed by SPICE levels; starve devices at L = 0.5 um (PMOS 4/0.5 um, NMOS 1.5/0.5 um); the NMOS device that mirrors the input into the PMOS bias diode cascoded
     - supply shift 0.02, 0.27 and 0.12 C at typical, slow and fast (limit 2 C, stretch 0.5 C)
   * - PTAT ring frequency (C4)
     - bench ring_frequency for the row ptat_frequency
     - 77.2 MHz at fast, 1.08 V, the highest of both supply ends at every corner (limit 100 MHz)
   * - start-up bench (C3)
     - ring input node read through a replica of the ring bias cell, 1% of the current into each ring, DC operating point of the same corner, sense nodes checked
     - worst 0.75 us (PTAT) and 0.85 us (constant), slow, 125 C; the planted fault read 2.6 us at typical, -40 and 27 C
   * - cores (C2, C3, C6)
     - PTAT pair at L = 0.5 um with a cascode, rhigh share in the PTAT resistor, output cascode gate from its own diode chain; the constant core with the PTAT core's sizes and an rsil serpentine
     - analog power 44.0 uW at typical, 27 C; core currents 2.68 and 2.69 uA at typical, 27 C

The ripple bench on the rework stopped with 'timestep too small' at node vdda_on after 0.29 us at typical, 27 C and at -40 C (two runs), and two earlier states of the rework read 2.07 C at 27 C and 2.70 C at -40 C against at most 0.5 C, where the first circuit reads 0.25 C at most. The ratio fell 0.7% under ripple, and short runs with a quiet and a rippled copy showed the reference ring running 0.4 to 0.9% faster under ripple. The 2.07 and 2.70 C figures were measured with the reworked cores and the first circuit's rings, so the miss comes with the core rework and not with the ring rework. The 'timestep too small' stop came later, with the reworked rings, in the 0 C trim run of the ripple bench. The cause of either has not been found. The rework also put the constant core in weak inversion, which departs from the specification's strong-inversion core, and the first ripple-crossing record on it showed lock ranges of 0.6 to 5.0 C at the crossings, above the 0.5 C that the review set. The rework is to be taken up again from 028b4fe with the ripple row held at every step.
