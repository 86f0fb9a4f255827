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

Replica sweep on the disabled core
   In the fresh-clone CI of commit 95f0fc6 the planted start-up fault (PTAT injectors held off) was not caught: its start-up run at slow, -40 C gave no value, so the row errored instead of failing. The transient had run, but the replica sweep after it stopped at its first operating point ('timestep too small' at node vdda). That sweep also solved the disabled core on the extraction, whose nodes between off devices see only femtoamperes at -40 C, and with the injectors off even gmin and source stepping failed. The replicas have their own supply and never needed the core, so the bench now sets the core's supply to zero for the replica sweep and restores it for the operating point after it.

Whole circuit
-------------

Run time of the conversion bench
   An 8 us whole-circuit run at reltol 1e-4 took about 18 minutes, which does not fit the CI aim. The code is compared with the ratio of the very edges that the logic saw, so the bench runs at reltol 1e-3.

Benches at the 200 ps and 50 ps steps
   The supply bench at fast stopped with 'timestep too small' at 1.89 us of the 0 C trim run (node vdda) with a 200 ps step limit. At 100 ps it runs (263 s on a loaded machine). The supply ends at 100 ps and at 25 ps agree to 0.01% of the ratio (fast, 27 C: ratio change -1.64% in both), so the step does not set the figure. The ripple bench first took separate rippled and quiet runs. At 20 ps each took about 13 minutes; at 200 ps and reltol 1e-3 the shift at 27 C moved from -0.14 to +0.24 C, so the step error was larger than the effect. It then simulated a rippled and a quiet copy in one run, which share one time grid so that most of the step error cancels in the shift (since replaced, see Ripple bench cost). At 50 ps that run took over 30 minutes on a loaded machine, so the step limit went to 100 ps. At 27 C, typical, the shift then reads -0.11 C (a run of the deck without its trims, scaled by the slope of the 50 ps run) against -0.13 C at 50 ps and -0.14 C from the separate 20 ps runs, and the rippled run took 573 s with seven other simulations on the machine. Holding the rippled copy disabled during the trim runs, through a 1e12 ohm enable resistor, left the trim figures unchanged (slope 93.558 against 93.556 C per unit ratio) but made their operating points converge only by ngspice's transient fallback, so both copies run in the trims.

First planted fault
   The first planted circuit fault swapped en and its inverse on the start-up injectors. The injectors then fought the enable shunts, but the core still started (0.47 us at fast), and at typical, -40 C the operating point failed, so the fault did not show as a clean start-up failure. It was replaced by series devices of the PTAT injectors held off, which a wrong rail label makes. The PTAT core then leaves zero current by leakage only; the start-up bench reads the whole run (3.0 us at -40 and 27 C, 2.95 us at 125 C, typical, against at most 2 us).

Fixed stop time of the conversion bench
   The bench first stopped at 6.3 us, shortly after done at typical. At slow the reference ring is slower, its guard of 64 cycles ends later, and the window opened at 5.95 us and never closed within the run (first full signoff run). The bench now stops 50 ns after done rises, and a conversion that never ends runs to 12 us, where the measurement reports the missing edge.

Supply shift at fast
   Closed by the ring rework under Rings (0.52 C at fast). On the first rings the supply bench read 3.13 C at fast against at most 2 C, with 0.42 C at typical and 1.65 C at slow (signoff run of 2026-12-25). At fast, 27 C the ratio falls 1.64% from 1.08 to 1.32 V. The core output currents alone change their ratio by -0.21% (vmeters in the running circuit: PTAT 3.037 to 3.075 uA, constant 3.362 to 3.411 uA), so most of the shift is in the rings. Both rings alone at fast, 27 C, fed from ideal currents and loaded by their level buffers (diagnostic decks, not kept):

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

   The supply term cancels in the ratio only while both rings run at one current. At fast the two cores differ by 10% at 27 C, and the part of the shift that follows from that difference does not shrink with a larger stage load, so it does not come from the part of the stage delay that the current does not set; the starve devices are the likely seat, which no run here has shown yet. A larger load removes the rest. The fix belongs with the corner work: starve devices whose current does not follow their drain voltage (longer or cascoded), or core currents that stay equal at 27 C over the corners.

Supply shift at slow transistors with fast passives
   The supply row run at the corner crossings (signoff/anotherm_crossings.toml) read 3.235 C at slow transistors with fast passives (ss with res, cap and hbt at bcs, trimmed at 1.08 V) and 0.369 C at fast transistors with slow passives, against at most 2.0 C (``signoff sim supply``, extracted core, 2026-12-27, first PTAT resistor). The cores' current ratio at 27 C followed the passives' corner: the PTAT current goes as 1/R of its rppd (spread 10%), the constant current about as 1/R^1.66 of its rsil (spread 14%), so PTAT over constant read 1.110 at slow (ss, wcs) and 0.874 at ss with bcs (schematic, operating point at 1.08 V). Two rings fed from fixed currents 13% apart at ss with bcs changed their ratio by -1.30% from 1.08 to 1.32 V, and by 0.00% at equal currents (exploratory decks, schematic). At slow transistors and 1.08 V part of the stage delay is not set by the current (about 2.5 ns of a 17.5 ns period at 3 uA, 1.0 ns at 1.32 V, none at fast), so the frequency rises as I^0.85 at 1.08 V and as I^0.95 at 1.32 V, and the ratio of two rings at unequal currents follows the supply.

   1. Rings whose frequency stays proportional to the current at slow, 1.08 V. With the same fixed currents (schematic, exploratory decks) the ratio change read -1.10% with MPI and MNI twice as wide (rings 20% slower), -0.97% with both at L = 0.25 um (33% slower), -1.24% with the stage load doubled, -1.25% with the starve devices 1.5 times wider, -1.29 to -1.38% with the PMOS bias diode 0.8 to 1.25 times as wide, -1.33% without the tap buffer, -1.25% without the junctions of the starve drains, -1.32% with both bias gates held by 100 pF, and -0.78% with the starve devices next to the output (42% slower, and -0.75% at fast). Only rings near 23 MHz, twice as slow, reached -0.38%, which doubles the window. Not taken.
   2. The PTAT resistor as rppd and rhigh in series, 30, 45 and 60% rhigh at 27 C. rhigh spreads 25% over the passives' corners, and with 60% rhigh the cores' ratio moved 3% between fast and slow passives against 21% before. The resistor's temperature coefficient fell from +170 to about -1300 ppm/K, which bends the PTAT current, and the cores' current ratio alone left 4.6 to 8.0 C after trim at typical against 0.76 C (dc temperature sweeps, schematic). Not taken.
   3. Taken. The PTAT resistor is rhigh (8.3 um, 18 squares) and rsil (1480 um, 2960 squares) in series, 54% rhigh at 27 C. The two coefficients (-2300 and +3100 ppm/K) add up to about the +170 ppm/K of the rppd, and the two spreads to about 20%, so the PTAT current follows the passives' corner as the constant current does. PTAT over constant at 27 C reads 1.029, 1.024, 1.020, 1.049 and 1.054 at typical, slow, slow with fast passives, fast and fast with slow passives (schematic, operating point). The supply row reads 0.205, 0.219 and 0.061 C at typical, slow and fast, and 0.118 and 0.512 C at slow transistors with fast passives and fast transistors with slow passives (``signoff sim supply``, extracted core, 2026-12-27). The rsil is drawn as 20 segments of 74 um beside two rhigh segments of 4.15 um, and the core grew from 402 by 184 um to 431 by 188 um (81,112 um2). The PTAT current now rises with fast passives as the constant current does, so the PTAT ring at fast, 125 C, 1.08 V runs 89.6 MHz against 78.7 MHz (``signoff sim ring_frequency``). The model of the extracted core reads the error after trim as 2.90, 3.98 and 1.56 C at typical, slow and fast with nominal devices, against 3.33, 4.01 and 1.49 C before, and the noise as 0.120, 0.097 and 0.152 C rms against 0.123, 0.103 and 0.152 C rms (``make sweep-model``).

PTAT resistor over the substrate
   The first drawn cut of the rhigh and rsil resistor stood on the substrate, and the ripple row read 0.435, 0.384 and 0.317 C at -40, 27 and 125 C against 0.027, 0.069 and 0.086 C before (``signoff sim ripple``, extracted core, 2026-12-27). The 740 um2 of rsil holds its capacitance to its body, so at 156.25 MHz the pair source ns followed the supply late and the weak-inversion pair rectified the difference. The extracted netlist with the resistor bodies on vdd and every capacitor from the chain to vss moved to vdd read 0.019 C at 27 C (edited netlist, not kept). The chain now stands in an n-well on vdd with an n-tap row below it, and an nBuLay block (32/21) over the well keeps the kit's rules from placing an n buried layer there, whose notches between the segments broke NBL.b. The row reads 0.035, 0.0005 and 0.007 C.

Start-up bench on the ring currents
   The start-up bench timed the voltage across each core's resistor, which is the branch current and not the current that reaches the ring, so a core that settled to a wrong value passed. It now reads the input node of each ring and turns it into current through a replica of the ring input (first the 1/2 um diode, now an instance of the ring_bias cell) outside the circuit, swept at the bench temperature. A fresh operating point with en high failed at slow, -40 C, so the bench sweeps temperature down from 130 C to the bench temperature in one DC run and compares the final transient current with that point. On the first circuit the worst figures are 1.31 us (PTAT, slow, -40 C) and 1.01 us (constant, slow, 125 C), against 1.08 and 0.84 us by the old measure (signoff sim of 2026-12-25, schematic).

Core rework, not landed
-----------------------

A rework of both cores for C2, C6 and C7 is kept in the history (merge of branch cores, its last commit 9f47b7d) and was not taken: it lifted every device of both cores to 4.3 thermal voltages of headroom, but its curvature after trim read worse at slow and fast than the first cores, its supply shift at typical rose from 0.51 to 1.82 C, and its ripple run did not finish. The circuit of this tree has the first cores. What the rework found and measured (schematic, on the new rings):

Mirror below saturation in the PTAT core
   The NMOS mirror device of the first PTAT core ran below its saturation voltage at every corner. At typical, 1.2 V, MN1 had 0.087 to 0.162 V of drain-source voltage against a saturation voltage of 0.107 to 0.192 V from -40 to 125 C, about one thermal voltage short, and the diode-side cascode MN2C went down to -2 thermal voltages. The mirror ratio then moved with temperature, which is the main seat of the bow that review case C2 found (3.37% off a line at typical in review_ptat_temp, 2.33% once the mirror was mended, exploratory DC sweeps). The diode-side cascode was removed, so MN2 is a plain diode, and the cascode gate nc comes from two stacked diodes on the 1/8 branch (0.5/6 um over 0.5/4 um). They hold the mirror drain x slightly above the diode voltage at every temperature, so both mirror devices see nearly the same drain voltage. The mirror went from 8/8 um to 4/4 um, which raises the diode voltage against its saturation voltage at 125 C.

Headroom of both cores (C7)
   review_ptat_temp prints vds minus vdsat, in thermal voltages, of every device of both cores that is not a diode or an enable shunt, at 1.08 and 1.32 V, the lower of -40 and 125 C. On the first circuit the PTAT mirror read -1.0, its output device 1.1 (slow, 1.08 V, -40 C) and the constant core's mirror 0.2 and its cascode bias device down to -1.3 (fast, 1.08 V, 125 C). The output cascode gate pc of each core is now set by a shorter diode on a stronger branch (PTAT 0.15/2.4 um on a 1/4 copy, constant 0.5/6 um on a 1/4 copy), so it sits deep enough for the output device and high enough for the device that feeds it. In the constant core the pair went from 6/4 to 12/4 um (inversion coefficient near 7 at 27 C), which lowers the diode voltage of the pair and leaves room for both the mirror and its cascode at slow, 1.08 V. The lowest figure is now 4.3 (constant core mirror, typical, 1.08 V); every device is listed in doc/results/ptat_temp_*.txt of commit 9f47b7d.

Serpentine of the constant core's rsil (C6)
   The rsil is entered as the serpentine that the layout will draw: w = 0.5 um, b = 29 bends, 30 segments of 72 um. The kit's model adds about 0.73 um of effective length a bend, so the resistor is 2181 um long (about 4360 squares, 1091 um2 of body). The curvature null below was taken on this value.

Curvature after trim (C2)
   Open. The residual is composed from the core temperature sweeps and the ring tables (make curvature, doc/results/curvature.rst of commit 9f47b7d). Both knobs were swept on exploratory DC runs: the constant core's rsil length and the rhigh share of the PTAT resistor (rppd and rhigh in series, 30% rhigh at 27 C). Typical can be nulled (0.33 C at 1.2 V with 80 um segments), but then fast reads -7.6 C and slow +3.9 C at 125 C; no pair of values brings all three corners within 1.5 C. The entered values (72 um segments, 30% rhigh) read at worst 2.2, 5.8 and 5.4 C at typical, slow and fast. The first circuit's cores composed with this tree's rings read 2.3, 3.8 and 1.5 C, so this cut is worse at slow and fast.

   The seat of the remaining bow is the constant core's NMOS diode. Without a diode-side cascode its drain sits at its own gate voltage, which falls to 0.13 V at fast, 125 C (about 3.8 thermal voltages). It then leaves saturation and carries 12% less than the mirror device (2.89 against 3.27 uA, operating point at fast, 1.32 V, 125 C), and the output rises 9% from 40 to 125 C at fast and 2% at slow. A diode-side cascode put back into the constant core made it worse (10.6 C at fast), and a 4/4 um mirror brought the corners within 4 C of each other but off the null. The next step is a constant-core mirror whose diode stays saturated at fast, 125 C (stronger inversion or a higher threshold) with the mirror drain set by a stacked-diode bias as in the PTAT core, and the null taken again.

Ripple and the output cascode gate
   The output current of a core follows a 156.25 MHz supply ripple where a node that should move with vdd is held against vss. In both cores the PMOS output cascode gate pc is such a node: it is fed by a weak diode (85 nA in the first PTAT core) and carries its wire load to vss, so at 6.4 ns it stays put while vdd moves, and the ripple lands on the drain of the output device. With the first circuit's 1.1 to 3 thermal voltages of margin that device was near triode, where the ripple is rectified into a shift of the mean current. The output devices now have at least 4.5 thermal voltages and pc is fed four times harder. design_core_ripple measures the cores alone (each into its ring input cell) with a rippled and a quiet copy: the current ratio changed by -0.047% on the first circuit and -0.069% on a near-final cut (exploratory runs at typical, 27 C), against about 0.25% for 0.5 C.

Ripple bench on the rework
   Open. On the new rings the ripple bench of that time stops with 'timestep too small' at node vdda_on at 1.617 us of the rippled run, at typical, 27 C and -40 C alike (signoff sim ripple --at temp=27 and --at temp=-40, 2026-12-25, with the cores of this section), so ripple_shift has no figure. The stop falls at the same time at both temperatures. It was not run on the first circuit's cores with this tree's rings, so which change brings it is not known; the run takes about 20 minutes to reach the stop.

Supply shift with the new cores
   The supply row is met at every corner but reads 1.82 C at typical, against 0.42 C on the first circuit (signoff sim supply, 2026-12-25: typical 1.82, slow 0.45, fast 1.83 C). From 1.08 to 1.32 V at typical, 27 C the PTAT output rises 0.7% and the constant output 1.5% (design_core_temp: 2.591 to 2.610 uA and 2.537 to 2.576 uA), so their ratio falls 0.8% where the first circuit's fell 0.29%. The two cores no longer move alike. The likely seat is the PMOS pair device MP2, whose source follows vdda while its drain sits at the NMOS diode voltage; its output conductance changes the effective K, which the strong-inversion core feels about twice as much as the weak-inversion one. A cascode on MP2 or a matched supply sensitivity of both cores is the next step. At fast the two cores also differ by 6% at 27 C (3.09 and 3.27 uA), which the ring-pair note under Whole circuit names as a cause of supply shift.

Rows of the rework
   Schematic, ``signoff sim`` of 2026-12-25 on the cores of this section with this tree's rings, one bench at a time (runs in build/sim_cores, not kept).

   .. list-table::
      :header-rows: 1

      * - Row
        - Figure
        - Limit
      * - conversion, typical, slow, fast
        - 0.17, 0.67, 0.33 LSB
        - 2 LSB
      * - supply_shift, typical, slow, fast
        - 1.82, 0.45, 1.83 C
        - 2 C
      * - ripple_shift, typical, 27 and -40 C
        - no figure, the bench stops (see Ripple bench on the rework)
        - 0.5 C
      * - startup_ptat, worst
        - 1.21 us (slow, -40 C)
        - 2 us
      * - startup_const, worst
        - 1.18 us (slow, -40 C)
        - 2 us
      * - ptat_frequency, highest
        - 76.6 MHz (fast, 1.08 V)
        - 100 MHz
      * - power, typical, 27 C
        - 42.4 uW
        - 100 uW

   design_core_ripple on the final sizes changed the core current ratio by -0.036% at 27 C and -0.022% at -40 C.

Second core rework, not landed
------------------------------

A second rework (merge of branch cores2, its circuit commit 18da179) kept the first cores' topology and mended the headroom and the resistor. It is not taken: the curvature after trim read worse at typical and slow, and the supply row at typical rose from 0.51 to 1.60 C. Its figures are from the schematic with the stage wire estimate of 3 fF, ``make review``, ``make curvature`` and ``signoff sim`` of 2026-12-25.

Changes
   In both cores the diode-side cascode MN2C went and MN2 is a plain diode: in this kit's model the saturation voltage in weak inversion is about 5 thermal voltages (0.18 V at 125 C), and the diode holds only 6 to 8, so no diode-side cascode fits under it. In the PTAT core the cascode gate nc comes from two stacked diodes (MNB 1/2 um over a new MNB2 0.35/8 um), which hold the mirror drain near 0.43 V; MPOC went to 128 um, MNPB to 1/4 um, and R1 to 99 um so that both cores carry 2.65 to 2.69 uA at 27 C. In the constant core the mirror went to 16/8 um, the pair to 8/4 um (inversion coefficient near 6), MPOC to 48/1 um, and the rsil was entered as 40 series segments of 61.7 um, each with its own heads, which LVS matched against the drawn serpentine (C6).

Headroom (C7)
   The lowest figure rose from -3.45, -2.8 and -4.0 to 3.70, 2.89 and 2.38 thermal voltages at typical, slow and fast, all in the constant core (MN1C, MPO and MNPB at 1.08 V); the PTAT core reads at least 4.15 everywhere. Two limits remain in the constant core: at slow, 1.08 V, 125 C the mirror and its cascode need about 0.63 V under pg, which an inversion coefficient near 6 does not leave, and one PMOS diode cannot set the output cascode gate for MPO at slow, -40 C and for MNPB at fast, 125 C alike.

Curvature (C2)
   Worst composed residual after trim 2.32 to 3.88 C at typical, 5.28 and 6.78 C at slow and 1.64 and 1.10 C at fast over the supply ends, against 2.26 to 2.49, 3.84 to 4.97 and 1.53 to 1.73 C on the first cores. A 3 by 3 grid of the two knobs (PTAT R 90, 99, 108 um, rsil segment 58, 61.7, 66 um) nulled typical (0.86 and 1.37 C) only with fast at 5.0 C and the core currents 23% apart, and slow stayed above 4.25 C everywhere. Two causes were measured. Once MN1 has its 4 thermal voltages, the mirror drain differs from the diode's, and a 16/8 um NMOS in weak inversion changes its current by 26 to 37% per volt of drain voltage, which moves with temperature. At slow, 125 C the PTAT pair device MP2 leaks 20.7 nA at 1.08 V and 26.3 nA at 1.32 V into its bulk, about 1.3% of the branch, so the 125 C error differs by 1.2 to 1.6 C between the supply ends; the first cores show the same rise.

Attempts
   1. PTAT mirror mended on the first constant core: every PTAT device at least 4.2 thermal voltages once MPOC, MNPB and MPPB were resized; curvature 1.64 to 1.77 C at typical, 3.3 to 4.6 C at slow, 3.2 to 3.9 C at fast; the core current ratio fell 0.87% from 1.08 to 1.32 V against 0.29%, because the first PTAT core had matched the constant core's supply sensitivity only through its mirror in triode.
   2. Constant mirror mended with the 6/4 um pair and 40 segments of 69.55 um: supply row 1.94 C at typical and 0.59 C at slow, set by the output conductance of the constant pair device MP2 (an ideal cascode on it cut the core's supply sensitivity from 1.35 to 0.89%); headroom 1.8 to 2.5; curvature 2.3 to 4.0 C at typical and 5.5 to 7.0 C at slow.
   3. Pair 8/4 um, MPB 8/16 um, MN1C 32/8 um: supply row 0.27, 1.65 and 0.73 C, but startup_const read 2.08 to 2.15 us at slow, because 256 um2 of MN1C gate on nc charged from a 0.7 uA branch.
   4. MN1C 16/4 um on a half-current copy (MPB 4/4, MNB 0.4/4 um), the cut described above: supply row 1.60, 0.67 and 1.30 C, ripple row 0.11 C at 27 C and 0.39 C at -40 C, startup_ptat 1.25 us and startup_const 1.44 us worst (slow), ptat_frequency 68.1 MHz (fast, 1.08 V), power 44.0 uW, conversion 0.35 LSB at typical.

   The start-up circuit senses the constant core through MSC (3/4 um), which is a 3/8 copy of the 8/4 um pair unit in this cut, so its release ratio would be 3 rather than 4; the start-up rows passed, and the start-up circuit was not resized.

Rings
-----

Starve devices and the ring bias (C1, C5)
   The stage is one xschem cell (ring_stage) and the ring bias another (ring_bias), placed by spice/ring5.sp and spice/ring11.sp. The starve devices went from 1/2 um to L = 0.5 um with a lower saturation voltage (PMOS 4/0.5 um, NMOS 1.5/0.5 um), and the NMOS device that mirrors the ring input into the PMOS bias diode is cascoded from two stacked diodes on a quarter copy of the ring current. With the first circuit's cores the supply row reads 0.51, 0.94 and 0.52 C at typical, slow and fast (schematic, ``signoff sim supply`` of 2026-12-25), against 0.42, 1.65 and 3.13 C with the first rings. The stretch row (0.5 C) is missed by 0.01 to 0.44 C. The ring-pair diagnostic of the first rings, now benches/block/ring_pair_supply.sp, reads a ratio change from 1.08 to 1.32 V of -0.034% at the unequal currents of fast, 27 C and -0.022% at equal currents, against -1.42% and -0.27% on the first rings (doc/results/ring_pair_supply_fast.txt). The core output currents now set what remains: at typical, 27 C their ratio falls 0.29% from 1.08 to 1.32 V (review_core_supply). A first attempt (kept in the history as 6bd120d and 028b4fe) reworked the cores as well and read 0.02, 0.27 and 0.12 C, but with its cores the ripple row read 2.07 C at 27 C and 2.70 C at -40 C against 0.25 C at most on the first circuit, so the cores were taken back to the first circuit's. The PTAT ring runs 71.5 MHz at most (fast, 1.08 V, schematic, ``signoff sim ring_frequency``).

'timestep too small' in the ripple bench
   With the reworked rings the ripple bench stopped in two places. The 0 C trim run stopped at 0.677 us with 'timestep too small' at node vdda_on, at 27 and 125 C alike, because both ran the same 0 C trim. A copy of the trim run alone stopped there too, and stopped at 0.63 to 0.79 us with the cascode bias of the ring held by an ideal source, with no ripple, or with the leaker device changed; at reltol 1e-3 it stopped at 0.38 us. At a 100 ps step limit it ran through, so the trims now run at 100 ps, as the rippled run always did. The named node is only the first of many: the rippled and the quiet copy are the same circuit. At -40 C the first operating point failed (gmin and source stepping, then the transient fallback), where nodes between off devices see only femtoamperes with both cores disabled. ``rshunt=1e12`` (1.2 pA at 1.2 V) lets gmin stepping converge at once, so the ripple and start-up decks carry it. The ring_frequency and sweep decks carry it too. The conversion bench failed its first operating point at slow, -40 C in a fresh-clone CI run; with the shunt it ran at slow, but at typical the Icarus co-simulation then stopped with 'time reversal' at 5.006 us, in two runs. Its supply now ramps up over 20 ns and the run starts from zero (``uic``) without an operating point or shunt; it then read 0.06 and 0.38 LSB at slow and typical (``signoff sim conversion``, 2026-12-25). To pay for the finer trims, the rippled copy is held disabled during the trims (its enable resistor set to 1e15 ohm) and the trims run 2.2 us. The bench takes about 35 minutes a temperature on a loaded machine, so its entry allows 60.

Window of the ring frequency bench
   At slow and cold with fast passives (a corner crossing) the ring_frequency bench found too few edges: it timed 30 PTAT and 15 reference periods inside the 1.3 us after start-up. It now times 15 and 8, which needs at least 11.5 and 6.2 MHz; that crossing then read 35.6 to 38.1 MHz (``signoff sim benches/crossings.toml ring_frequency``).

Start-up replica under reverse bias
   The start-up bench at typical, -40 C refused its replica sweep because the replica current fell by 4 pA between -0.1 and -0.0995 V, junction leakage under reverse bias. A fall of up to 100 pA is now taken as leakage; anything larger still fails.

Rippled copy held off by a floating enable
   The trims of the ripple bench held the rippled copy off by setting its enable resistor to 1e15 ohm. Its enable then floated to 0.47 V and left that copy half on, and on the extracted core the operating point of the 100 C trim failed (gmin and source stepping, ``signoff sim ripple`` at typical, -40 C, 2026-12-25). The rippled copy now has its own enable source, which is set to zero for the trims.

Ring current and window
   With the drawn stage load (CW = 7 fF) and the stage current equal to the core's, the reference ring ran 15.3 MHz at typical, 1.08 V, 27 C and 12.4 MHz at 1.32 V on the extraction, so the window of 2048 cycles lasted 134 to 165 us against about 100 us, and the ripple row at typical, 27 C read 0.64 C against at most 0.5 C (fresh-clone CI of commit 6e03437, 2026-12-25: -40 and 125 C read 0.055 and 0.033 C). At 1.2 V that ring runs about 13.8 MHz, between 156.25/12 and 156.25/11 MHz; the pull at 27 C was not run down further (C8). The ring bias input diode MNB is now two thirds of the NMOS starve device (1.0 against 1.5 um), so the stages run 1.5 times the core current. Three values of MNB were run on the extraction (``signoff sim`` and CI, 2026-12-25):

   .. list-table::
      :header-rows: 1

      * - MNB
        - Stage current
        - Reference ring, typical, 1.08 and 1.32 V
        - Window
        - supply_shift at slow
        - ripple_shift at typical, 27 C
      * - 1.5 um
        - 1.0 times the core's
        - 15.3 and 12.4 MHz
        - 134 to 165 us
        - 1.44 C
        - 0.64 C, missed
      * - 1.25 um
        - 1.2 times
        - not run
        - about 111 to 137 us
        - 1.72 C
        - not run
      * - 1.0 um (taken)
        - 1.5 times
        - 23.4 and 19.6 MHz
        - 87 to 104 us
        - 1.97 C
        - 0.027 C

   At 1.5 times the current every row is met on the extraction (conversion 0.35, 0.14 and 0.37 LSB, supply_shift 0.04, 1.97 and 1.15 C, ripple_shift 0.075, 0.027 and 0.034 C, start-up 1.22 us worst, ptat_frequency 78.7 MHz, power 55.0 uW), but the supply row at slow has only 0.03 C of margin. A larger cascode-bias copy in the ring bias (MPX 1.5 against 1 um) read 2.08 C at slow, so the rise does not come from the bias mirror's cascode. The slow supply margin wants more current through starve devices with the same headroom, that is wider MPS and MNS in the drawn stage with the ring bias diodes scaled alike.

Ring lock to the supply ripple (C8)
   The rings pull toward the ripple wherever a ring harmonic meets it: 1.14, 0.73, 1.44 and 0.79 C at the four crossings at typical (``make ripple-crossings``, schematic, first drawn stage load of 3 fF), against at most 0.5 C. The design benches benches/design/ripple_path_ptat.sp and ripple_path_ref.sp place the path in the ring's own supply. Near the PTAT ring's 1/4 crossing the lock span at the level buffer output read 2670 ppm with every block rippled, and 2570 to 3390 ppm with pg held to vdd or ng held to vss by 3.75 pF, with the cores on a quiet supply or with the enable rippled, which is within the run-to-run spread. With the ring's stages and bias on a quiet supply it read 345 ppm. A sine ripple still pulled 2080 ppm, so the ring answers the fundamental and not only its 5th harmonic, which points at an asymmetry in one stage (the last stage's tap, which drives the level buffer, is the likely seat; not found). Three attempts were made, and none is in this tree:

   1. An RC filter on each ring's supply: an rppd of 3 kohm (1 by 11.4 um) into a 3 pF cap_cmim (45 by 45 um), a pole near 18 MHz, with the ring bias and every stage on the filtered rail (branch ripple, commit 87a7699, schematic). The lock range read 0.63, 0.09, 0.48 and 0.22 C at the four crossings at typical and 0.47 and 0.57 C at the PTAT ring's 1/4 and 1/3 crossings at slow, 1.08 V (``make ripple-crossings``); fast was not run. The ripple row read 0.16 C at typical, 27 C and the supply row 0.45 C at typical and 0.76 C at fast (0.52 C without the filter). The filter adds 4050 um2 of MIM and is not drawn, so it was not taken.
   2. The filter capacitor raised to 6 pF (benches/design/ripple_residual_ref.sp, reference ring at its 1/7 crossing, -25.5 C): at the ring output the span fell from 206 to 122 ppm, but at the level buffer output it rose from 978 to 1240 ppm. What remains at the buffer output is the buffer's own delay on the raw supply, a bounded phase modulation that the pull figure reads as lock.
   3. The level buffer on the filtered ring supply (benches/design/ripple_buffer_ref.sp): 344 ppm at the buffer output, about 0.16 C; on a filter of its own (3 kohm, 2 pF) 477 ppm, about 0.22 C. This needs the filtered rail as a port of the core, and is the next step with attempt 1.

   The crossing search examines 1/4 and 1/3 of the ripple for the PTAT ring and 1/7 and 1/8 for the reference ring. At slow, 1.08 V the reference ring runs 16.7 to 17.6 MHz and crosses 1/9, and the PTAT ring crosses 1/5 near -32 C; neither is examined yet.

Layout
------

The core is drawn by layout/anotherm_core.tcl (``make layout``) in three rows: the cores and the start-up circuit, then ring5, then ring11. The cores, the start-up circuit and the ring bias are drawn by one generic procedure, each under Metal4 tracks and joined by Metal3 link columns on the left. The ring stage has a procedure of its own, and each ring places one drawn stage N times in one row. Each failure below was met on the way to DRC zero and LVS match.

Generator and rule traps
   Abutted guard rings merged their tie contacts into contact bars (CntB rules) and broke the pSD rules, so devices sit 0.6 um apart. A device with one gate contact put pSD too close to the gate, so both contacts are kept and the unused one gets a Metal2 pad (M2.d). Narrow devices broke M1.d, M2.d, M1.b and V1.b, so their outer stripes are widened outwards and their gate contacts moved out below 1 um of width. The 1.14 um ring stage capacitor is under the MIM area minimum (MIM.f), so it is drawn 1.15 by 1.14 um. The generator centres a channel on the 5 nm grid, so the 0.375 um devices came out 0.38 um (LVS off by 1.3%); the top 5 nm of diffusion is cut off again. Magic writes rhigh without EXTBlock and nSD, so each rhigh segment gets both in its GDS and is read back with ``gds readonly true``; the nBuLay block over the n-well of the PTAT resistor is a GDS cell read back the same way, because Magic keeps no mask hint in a .mag file.

Script traps
   Generated cells are named after their parameters and Magic read a stale file of the same name, so ``make layout`` deletes build/layout/*.mag first. Tcl integer division made the resistor segments 23 and 70 um long. A repeated gencell call with one instance name carried the previous device's parameters over. Inner nets of the two cores were joined at the level above until only port columns were exported.

Ring input beside the ring output
   On the first extraction the start-up row read 2.6 us at typical, 27 C against 0.93 us on the schematic of the same netlist, and the constant core's final current was 18% off its operating point. The ring input nodes swung 80 mV peak to peak at the ring frequency: the tracks and columns were ordered by name, so iconst ran beside ring_ref over the 450 um row (72 fF) and iptat beside ring_ptat (41 fF). Tracks and columns now take bias nets first, then vss, en and vdd, then the switching nets, in every cell. The swing fell to 5 mV, and to about 1 mV once the stage's own tracks were ordered the same way; the row then read 1.16 us.

Constant pair in two finger widths
   The constant pair was drawn as two 3 um units of MP1 among four 6 um units of MP2 for a centroid of two A units. LVS matched, but the extracted core's constant current was 12% below the schematic's, because the narrower fingers shift the threshold against the wider ones, which a strong-inversion pair with 0.1 V across its resistor feels directly. MP1 is now one 6 um unit in the centre (D B B A B B D), and the current is 3% below the schematic's, about what the 40 segment heads of the rsil add (each end adds 9 ohm in the kit's model).

Ring wiring load
   On the first drawn core the rings ran about seven times slower than on the schematic (6.6 and 2.9 MHz against 48.4 and 21.7 MHz at typical, 1.08 V, 27 C, signoff sim supply of 2026-12-25 on the extraction and on the schematic), because each stage output carried about 46 fF of wiring against the 3 fF that the schematic estimated and about 11 fF of devices. The stage was drawn by the generic procedure: every net went up to a Metal4 track across the cell and every port to a Metal3 column over the cell's full height, and every stage output went up to the ring's channel and down again. A first change to that procedure (an empty slot beside every switching track and column, the devices on the stage nodes first in their rows) reached 34 fF and 11.3 and 4.8 MHz, and broke the extracted start-up row (2.6 us, the whole run, at 7 of its 9 points), so it was taken back (commit a771060 in the history). The stage is now drawn for its nodes by a procedure of its own: the inverter's NMOS and PMOS rows face each other across a 2.6 um channel, input and output on Metal4 at one height on opposite edges, the tap buffer in rows of its own below, vdd and vss on the tie rows and pg and ng on Metal3 rails that run through abutted stages, and each stage with its own ties. The rings place the stages in the order 1, N, 2, N-1, ... with every second copy mirrored, so that every link, the closing one too, runs over exactly one stage on a Metal4 lane. Each stage output now carries 8.1 to 8.6 fF of wiring in both rings (Magic extraction of anotherm_core by signoff extract): 5.2 fF inside the stage (2.1 fF of it the Metal2 line down to the tap buffer gates, 0.75 fF the TopMetal1 strap of CL), 2.2 fF on the next stage's input and 1.2 fF on the lanes.

Stage width sets the ring load
   Every link runs over one neighbouring stage, and the output runs across its own stage as well, so the wire on a stage output grows with twice the stage width. With the tap buffer beside the inverter the stage was 16.5 um wide and its output carried 8.9 to 10.2 fF (Magic extraction of ring5). With the tap buffer below, the stage is 7.87 by 21.08 um and its output carries 8.1 to 8.6 fF.

Wire estimate of the stage
   A schematic CW of 8.5 fF, the summed extracted wire, ran the rings 10% slower than the extraction (31.1 against 34.7 MHz at typical, 1.08 V, 27 C, signoff sim ring_frequency), because about 2.5 fF of that wire couples to nodes that switch as well (the neighbouring outputs and the stage's inner nodes). With CW = 7 fF the schematic runs within 1% of the extraction: 34.4 and 15.5 MHz against 34.7 and 15.3 MHz at typical, 1.08 V, 27 C, and 51.9 against 51.7 MHz for the PTAT ring at fast, 125 C, 1.08 V.

Generated devices as edit cell
   The device generator leaves the generated cell loaded, so the first drawn stage placed each device inside the previous device cell and ring_stage stayed empty. The stage procedure loads ring_stage again after each device is generated.

ng rail across the tap buffer
   With ng at the bottom edge, the MNS gate line ran through the tap buffer rows next to the MNL gate line (M2.b). ng now runs between the tap buffer and the inverter. The gate contact of MNL (L = 1 um) is 0.78 um wide, so MPL is offset by 0.77 um to keep its gate line clear.

Rail columns of the ring
   The ng rail, extended on Metal3 to its column right of the row, crossed the vdd and vss columns, and LVS found vdd, vss and iin shorted. The columns of the Metal3 rails (pg, then iin) now come first.

Tie vias on the stage edges
   The tie vias that abutting stages share sat on the ends of the Metal1 rails (V1.c, V1.c1). The rails now reach 0.3 um into the neighbours. Stacked vias with 0.2 by 0.3 um landing pads broke M3.d and M4.d, so the pads are 0.76 um long.

Model
-----

The model (anotherm/model.py) composes the reading from block runs of the extracted core at the bench's corner, sample and supply (anotherm/modelbench.py, decks in benches/model/): a DC temperature sweep of both cores, each into its ring input, from 130 down to -40 C in 1 C steps; .noise of each core's output current; and each ring's frequency at three input currents and four temperatures. Both rings run in one transient, so the time grid's error is common to their ratio. One model run takes about 8 minutes of CPU, of which the 12 ring points take all but a few seconds (signoff sim model, 2026-12-26).

Ring points from an operating point
   A ring started by its enable left the ring bias nodes settling for some 400 ns, and the periods wandered by 2% in a 0.35 us run. A fresh operating point with the enable high failed at -40 C at some currents, and .nodeset did not help. Each ring point now runs twice: a DC sweep walks the circuit down from 130 C to the point's temperature and writes every node, and the transient holds those nodes as .ic (without uic) and starts the rings with a 2 ns current kick. The rings settle in two to three periods.

Ring table density
   Four ring points off the table, at the cores' own currents at -25, -10, 45 and 100 C (typical, model run of 2026-12-26 and a check run of the same ring deck), differed from the table by 0.011 to 0.050 C in ratio at the trimmed slope. The same spread is seen between the 0.1 and 0.2 us settling skips of one run. A table of three temperatures (-40, 15 and 125 C) moved the error after trim by up to 0.19 C, and one of two currents a temperature by 0.31 C, with check points off by up to 0.49 C, so the table keeps four temperatures and three currents. A step limit of 0.2, 0.4 or 1 ns instead of 0.1 ns cut a ring point's CPU time from 54 s to 44 to 49 s only and moved the ratio by 2e-4, so the 0.1 ns limit stays.

Kit of the model's runs
   The machine's default kit was another one, and the kit's .spiceinit reads PDK to find its OSDI models, so the model sets PDK and PDK_ROOT for its ngspice runs itself.

Noise of the reference currents
   The noise row is missed at every corner: 0.123, 0.103 and 0.152 C rms at typical, slow and fast (model, signoff sim model, 2026-12-26), against at most 0.1 C rms. The quantization adds only 0.021 to 0.023 C rms. Flicker noise of the cores sets it: at typical, 27 C the PTAT core's output current carries 1.15e-10 A per root Hz at 10 Hz (4.3e-5 of its current) and the constant core's 1.72e-10 (6.6e-5), falling as 1/f to about 4 to 5 times full shot noise above 100 kHz. The current is averaged over one 94 to 105 us window, so everything from 10 Hz to about 10 kHz counts. The remedy is larger mirror and pair devices in both cores, part of the redesign for accuracy.

Falling reading in the model's trim
   A trim as the host applies it needs only unequal readings at 0 and 100 C. The model first used the trim of the measured sweeps, which stops on a reading that does not rise. With the planted short PTAT mirror, DC sweeps of the cores at slow gave a current ratio that falls from 0 to 100 C, so that trim would have stopped the model before the monotonic row could read it. The model's trim now takes a negative slope, and that fault reads -40.9 LSB of least rise at slow, 1.08 V (signoff sim model on the patched copy, 2026-12-26).

Settling tail of the PTAT core
   The first agreement runs read the model's ratio 0.07, 0.16 and 0.03% above the whole circuit at typical, slow and fast, 0.19, 0.48 and 0.09 C at the trimmed slope (signoff sim agreement, 2026-12-26, window from 1.5 to 2.5 us). A run of the whole circuit at slow, 100 C with meters on the core outputs averaged the PTAT current to 2.9506 uA from 1.5 to 2 us, 2.9570 uA from 2 to 2.5 us and 2.9592 uA from 3 to 4 us, against 2.9590 uA in the DC sweep, while the constant current was within 0.02% throughout and the ring input node within 0.2 mV of its DC value. The PTAT core meets the start-up row (1% by 1.3 us) but reads 0.29% low from 1.5 to 2 us and 0.07% low from 2 to 2.5 us, so the whole-circuit run, not the model, was off. The agreement bench then read its window from 3 to 4 us; it now starts the whole circuit from its dc walk, as the supply and ripple benches do (Ripple bench cost), so no start-up tail is left in their windows. The sweep and conversion benches still read from 1.5 us, so the whole-circuit sweep records carry up to about 0.2% of ratio (0.5 C) from this tail at slow and hot. Over a conversion window of about 100 us the tail averages to a few thousandths of a percent.

Ring points without the cores
   The ring points feed the rings ideal currents, so the cores stand still in them, yet their devices were solved at every step. The ring points now run on the rings alone: every device joined to a core's nets is left out, and a wiring capacitor from a ring net to a core net goes to vss. One ring point at typical, 27 C took 43 s of CPU against 73 s, with the ratio 9e-6 apart (0.002 C), and the model's error after trim at typical moved from 3.326 to 3.328 C (signoff sim model, 2026-12-26).

Ripple bench cost
   The ripple bench simulated a rippled and a quiet copy of the whole circuit in one run from the enable, with 1.5 us of settling before its 2 us window, then trims at 0 and 100 C with both copies. It took 37 minutes a run on an idle machine and 57 minutes of CPU beside other simulations (one temperature, typical, 2026-12-26), over the default 30 minutes, so it kept a 60-minute allowance. Three cuts were run:

   1. The trims on the quiet copy alone, the rippled copy dropped by alterparam and reset (a .if on a parameter, which reset rebuilds without it; the trims then solve 1563 circuit equations instead of 3123), 1.3 us of settling and trims of 1.5 us, with the rippled copy's lines in their old places so that the rippled run repeats the old time grid. The shift read 0.080, 0.022 and 0.045 C at -40, 27 and 125 C against 0.075, 0.027 and 0.034 C, and a run took 2612 s of CPU and 43.7 minutes with three side by side against 3411 s for the old bench at 27 C alone (signoff sim ripple, 2026-12-26). The rippled run alone took 33 minutes, so the bench still needed its allowance. It stands on branch ripple-cost (commit c9973e3) and is not taken.
   2. A start from the operating point, with the enable high and a 2 ns pulse into each ring, 0.3 us of settling and trims of 0.6 us: the 2.3 us run of both copies took 25 minutes of CPU at -40 C, and the run was stopped.
   3. Taken. The bench is a command (``python3 -m anotherm ripple``, anotherm/circuitbench.py) that runs four single circuits side by side, each started from its dc walk with the rings kicked, as the agreement bench does (benches/model/circuit.sp): the rippled circuit and a quiet one, each read over 2 us after 1 us of settling, and the trims at 0 and 100 C over 1 us after 0.35 us. One circuit alone costs far less than the two copies in one matrix. A run took 8.0 to 8.2 minutes and 17.8 to 18.3 minutes of CPU, the three temperatures side by side (twelve simulations on eight cores), and the shift reads 0.027, 0.069 and 0.086 C at -40, 27 and 125 C (signoff sim ripple at typical, extracted core, 2026-12-26) against 0.075, 0.027 and 0.034 C from the old bench.

   The two copies shared one time grid so that its error cancelled in the shift (Benches at the 200 ps and 50 ps steps). Apart, the step error was checked at typical, 27 C: the same pair of runs at a 50 ps step limit read a shift 0.008 C below the 100 ps pair, and the quiet run at 50 and 100 ps differed by 0.001 C. The quiet run keeps the ripple source at zero amplitude, so that both runs place time points at its edges; this moved its ratio by 1e-6 only.

   The supply bench is built the same way (``python3 -m anotherm supply``): the trims at the corner's supply and both supply ends at 27 C, four circuits side by side over 1 us windows, each with its enable driven at its own supply. It read 0.033, 1.903 and 1.136 C at typical, slow and fast against 0.04, 1.97 and 1.15 C from the old deck, and took 2.7 to 3.4 minutes a run and 8 to 10 minutes of CPU (signoff sim supply, 2026-12-26, two corners side by side with three ripple runs).

Start of the rippled run
   The rippled circuit's dc walk first took the ripple source at its first level, 15 mV above the mean supply. A copy of that run with 1 nV of ripple read 0.088 C below the quiet circuit over 0.35 to 2.35 us (typical, 27 C), more than the ripple's own shift: the rippled reading then sat 0.024 C below the quiet one, and from the mean supply it sits 0.067 C above it. The source now has a dc value of zero, so the walk settles at the mean supply. Read over four 0.5 us parts from 0.35 us, the shift then fell from 0.055 to 0.006 C at -40 C and from 0.102 to 0.074 C at 27 C, while the quiet circuit stayed within 0.007 C: the cores take about 1 us to settle under ripple, so both circuits are read from 1 us.

Start of the dc walk
   In CI two of the fifteen mismatch samples stopped the model: the first operating point of a dc walk at 130 C failed with 'trouble with node vdda' (typical sample 2 in its ring point at -40 C, fast sample 5 in its core sweep; signoff run of 2026-12-26), so their trim_error items had no figure. Every walk now tries 130, 127, 135 and 140 C in turn, and each run reads only its own part of the log, where an earlier try's error stays. Both cases ran from a later start on the headers of those samples. In the CI run of commit 4fe9d10 fast sample 5 stopped in its noise run instead: the operating point of the noise deck at 125 C failed through gmin stepping, source stepping and the transient fallback, and a dc walk inside that deck failed from all four starts, while the core sweep's walk converged from 127 C. Seeding every noise run with the core sweep's nodes at its temperature (.nodeset) let sample 5 run, but in the CI run of commit b261528 it stopped two others that converge from scratch (slow at 1.32 V and typical sample 3). The noise run now tries a fresh operating point first and, where that fails, runs again from the core sweep's nodes; all three cases then ran (check runs on their headers from those CI runs, 2026-12-26).

Logic
-----

Routing tracks of the platform
   The platform's routing tracks do not fall on the cells' pin grid, and pin access alone took 96 s of the flow's 255 s of stage time for anotherm_ctrl (a run of flow/run.sh, 2026-12-26). flow/make_tracks.tcl puts Metal1 to Metal5 on the cells' grid (0.48 by 0.42 um), and flow/fastroute.tcl lowers each layer's capacity by 30% for global routing. The stages then took 94 s, with no router violation.

Count bus between clock domains
   The three clocks are asynchronous groups in flow/constraint.sdc, which also removes the 14-bit count bus into code from timing. The bus is safe by the handshake alone: code loads the count only after the PTAT domain has stopped counting and its closing flag has crossed a two-flop synchroniser into clk, so the bus has been still for at least two clk cycles. A set_max_delay bound on that bus was not set, and a change of the handshake would not be caught by the flow.
