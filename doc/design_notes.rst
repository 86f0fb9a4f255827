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

Fixed stop time of the conversion bench
   The bench first stopped at 6.3 us, shortly after done at typical. At slow the reference ring is slower, its guard of 64 cycles ends later, and the window opened at 5.95 us and never closed within the run (first full signoff run). The bench now stops 50 ns after done rises, and a conversion that never ends runs to 12 us, where the measurement reports the missing edge.
