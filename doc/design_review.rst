Design review
=============

The plan was reviewed before design work by reviewers who read only the specification, the plan and the locked limits. They worked concrete cases by hand and ran no simulation, so their figures are estimates. A second reading of the plan added cases S1 and S2. Each case that held for the plan is listed below with its fix and the test or run that covers it. "Covered now" means that the test or run exists and was run in this tree; "later" names the work that will bring it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - Supply from 1.08 to 1.32 V at 27 C. The output conductances of the two cores do not cancel in the ratio, and without cascodes the shift needs an Early voltage of about 73 V.
     - The branch whose drain follows vdda (the NMOS mirror device of each core) and each output device are cascoded, with self-derived cascode gates. Each core's DC bench is loaded by the ring input device.
     - Covered now: ``make review`` (core output current against vdda, typical) and the supply bench at every corner.
   * - R2
     - high
     - Trim at 0 and 100 C, read at -40 C. With a near-linear resistor and m = 1.5 no resistor mix nulls the curvature of the ratio, leaving 3.2 C.
     - All-rsil constant-core resistor, its value and K chosen from a measured temperature sweep. The value of the PTAT resistor is the second knob.
     - Later: temperature sweeps of both cores at each corner and the model rows (trim_error, monotonic).
   * - R3
     - high
     - Start-up at slow, -40 C. Settling to 1% of a weak-inversion current takes about 5 time constants after charging, over 2 us, and gate-node decoupling was not counted.
     - No decoupling on the core gate nodes. The PTAT pair was halved in width to shorten its time constant. The start-up circuit drives both gate nodes of each core and releases on a current ratio.
     - Covered now: startup bench at -40, 27 and 125 C, every corner. Later on the extracted core.
   * - R4
     - high
     - NMOS pair in the PTAT core at 125 C. The diode device falls to about 1.6 thermal voltages and leaves saturation, bending the current by 14%.
     - PMOS pair with an NMOS mirror.
     - Covered now: ``make review`` (ptat_bias from -40 to 125 C, diode voltage in thermal voltages, deviation from a line) at each corner.
   * - R5
     - high
     - en low for 10 us or 1 ms in mid-window, or a dead ring. The logic did not see en, and a later start took a stale window or the previous code.
     - en goes to the logic. en low, reset or the watchdog clears every ring domain through its own reset synchroniser. The counter is cleared at each start, the window opens after a guard of 64 reference cycles, and an abort returns done with code 0.
     - Covered now: Icarus cases of short and long en drops and of a dead PTAT ring and a dead reference ring at clk of 10 and 100 MHz. Later: the whole-circuit run with en low for 1 us in mid-window.
   * - R6
     - high
     - clk at 100 MHz with a one-cycle start. The reference-domain synchroniser catches it about 20% of the time.
     - A request level held in the clk domain until the reference domain acknowledges it.
     - Covered now: Icarus run of 50 starts at swept phases at clk 100 MHz, and the whole-circuit conversion at clk 100 MHz.
   * - R7
     - high
     - Noise at fast, 125 C, where the relative slope of the ratio is 1.65e-3 to 2.5e-3 per K, so 3e-4 of ratio noise reads as 0.125 to 0.18 C.
     - Budget at the flattest slope, 2e-4 of ratio plus 0.04 C of quantization.
     - Later: the noise row on the model and .noise of both cores at 125 C.
   * - R8
     - medium
     - Trim codes and a reading taken days apart. 1/f noise integrated from 1e-5 Hz raises the variance about 3.3 times.
     - The row is the resolution over a record of 1000 conversions (from 10 Hz). The model also prints the figure from 1 mHz.
     - Later: the model noise figure at both lower bounds.
   * - R9
     - medium
     - 156.25 MHz ripple through 5 ohm. On-chip decoupling cannot filter it, a starve gate decoupled to the wrong rail rectifies it, and the PTAT ring crosses 156.25/4 and 156.25/3 MHz inside the range.
     - No decoupling credit. Identical ring stages, PMOS starve gates decoupled to vdd and NMOS starve gates to vss.
     - Covered now: ripple bench at -40, 27 and 125 C on the schematic. Later: on the extracted core, and the crossing sweep in 0.25 C steps.
   * - R10
     - medium
     - Fast, 125 C. A long-channel enable shunt at zero gate voltage leaks 2 to 4.5% of the PTAT branch.
     - Stacked enable shunts and series-gated start-up injectors. Every off device on a core node stays below 0.1% of that node's current.
     - Covered now: ``make review`` (off-state current of each such device at fast, 1.32 V, 125 C).
   * - R11
     - low
     - ptat_bias at typical, 27 C. A resistor sized from n UT ln K with the body on vss gives 12% less current than planned.
     - The length of the PTAT resistor was set from the simulated operating point, with the bulk of the pair on vdd.
     - Covered now: ``make review`` (ptat_bias operating point at typical, 27 C).
   * - R12
     - low
     - CI time. The plan's CPU table summed wrongly and left out start-up runs, fault reruns, extraction and the flow.
     - Runs were measured in the full signoff run: a whole-circuit conversion takes 5.5 to 6 minutes at reltol 1e-3, the supply bench 7 to 10 minutes, the ripple bench about 20 minutes a temperature, and the planted fault's nine start-up reruns 7 minutes, with eight simulations at once. signoff started the conversion and supply runs before the third ripple run whichever bench was listed first, so that run waits for a free slot and ends the spec check.
     - Covered now: the CI wall time in the README.
   * - S1
     - high
     - The drawn core has no configuration of kind analog, so DRC, LVS and the extracted ripple and trim runs judge nothing. A miswired dummy or an extra wire load on one ring stage would ship with every row met.
     - A configuration of kind analog for anotherm_core, with DRC, LVS and the ripple bench on the extracted netlist. The trim model takes its parameters from the same extraction.
     - Later: comes with the layout of the core. Listed in signoff/pending.
   * - S2
     - medium
     - A start held high until done. Logic that samples the level begins another conversion at once, so done is high for one clk cycle and a slow host never sees it.
     - A conversion begins only on a rising edge of start, and start must return low before the next one.
     - Covered now: Icarus case of start held past done at clk 10 and 100 MHz.

Review of the first circuit
---------------------------

The first circuit was read as a designer reads it at a design review: leaf netlists, benches, notes and recorded results, with one whole-circuit temperature sweep at six temperatures and three corners. Its findings are C1 to C8. C1, C3, C4 and C5 are mended in this tree; C2, C6, C7 and C8 are measured and open, each with its row in ``signoff/pending``. Figures are from the schematic unless marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - high
     - Supply shift at fast, 27 C: 3.13 C against at most 2 C. The PMOS starve devices were not current sources near the switching point, and each ring's PMOS bias followed vdda through an uncascoded mirror device, which cancels only at equal ring currents.
     - Starve devices at L = 0.5 um and a lower saturation voltage (PMOS 4/0.5 um, NMOS 1.5/0.5 um), the NMOS-to-PMOS bias mirror of each ring cascoded from two stacked diodes on a quarter copy of the ring current. The first circuit's cores are kept.
     - Covered now: supply_shift at every corner on the extracted core, 0.033, 1.903 and 1.136 C at typical, slow and fast (``signoff sim supply``, 2026-12-26, circuits from their dc walk; 0.04, 1.97 and 1.15 C from the enable, 2026-12-25; 0.51, 0.94 and 0.52 C on the schematic with the first stage load). The stretch row (0.5 C) is met at typical only. The ring-pair diagnostic is benches/block/ring_pair_supply.sp (``make blocks``).
   * - C2
     - high
     - Curvature after two-point trim: +1.47 C at -40 C (typical), -3.00 C at -40 C and +1.87 C at 60 C (slow), +1.32 C at -40 C (fast). The PTAT core bent 2.4 to 4.7% off a line.
     - Open. Two core reworks mended the PTAT mirror's headroom but read worse than the first cores (composed): 1.5 to 2.8 C at typical and 4.1 to 5.8 C at slow and fast for the first, 2.3 to 3.9 C at typical and 5.3 to 6.8 C at slow for the second (doc/design_notes.rst, Core rework and Second core rework). Neither was landed. Measured seats: the constant core's NMOS diode leaving saturation at fast, 125 C, the output conductance of a weak-inversion mirror once its drain is lifted for headroom, and the bulk leakage of the PTAT pair device at slow, 125 C.
     - trim_error rows on the model of the extracted core: 3.33, 4.01 and 1.49 C at typical, slow and fast with nominal devices (``make sweep-model``, doc/results/sweep_model_*.txt); ``make sweep`` (doc/results/sweep_typical.txt, sweep_slow.txt and sweep_fast.txt: 3.25, 3.98 and 1.51 C at typical, slow and fast on the extracted core, each corner at its own supply).
   * - C3
     - high
     - The start-up bench timed the PTAT branch, so a core that settled to a wrong value passed.
     - The bench reads each ring's input node and turns it into current through a replica of the ring_bias cell outside the circuit, swept at the bench temperature. It times that current to 1% of its final value, and reads the whole run when the final value is more than 1% off a DC operating point of the same corner or a start-up sense node has not released.
     - Covered now: startup rows at every corner and temperature on the extracted core in signoff/anotherm.toml and in signoff/anotherm_core.toml; the planted fault (PTAT injectors held off, in the schematic and the layout script) read 2.6 us on the extraction.
   * - C4
     - medium
     - The PTAT ring's 100 MHz limit had no row, and stronger starve devices raise the frequency.
     - Bench ring_frequency for the locked row ptat_frequency.
     - Covered now: ptat_frequency at both supply ends of every corner on the extracted core, 78.7 MHz at most (fast, 1.08 V, ``signoff sim ring_frequency``, 2026-12-25).
   * - C5
     - medium
     - The ring sheets wrote the stage out 5 and 11 times, so nothing kept the copies equal.
     - One stage cell (``ring_stage``, with its tap, dummy load and enable devices) and one bias cell (``ring_bias``), placed by the SPICE levels ``spice/ring5.sp`` and ``spice/ring11.sp``. The first stage is the same cell with its enable active. The layout draws the stage once and places it 16 times.
     - Covered now: every row on the netlists from the cells; LVS of anotherm_core cell by cell.
   * - C6
     - medium
     - The constant core's 2834 um rsil was a straight bar, which cannot be drawn.
     - Open. The layout draws it as 40 straight segments of 70.85 um joined on Metal2, with end dummies, which LVS merges into the schematic's bar, and every row of signoff/anotherm.toml now simulates the segments as extracted. The schematic of this tree keeps one bar (the second core rework entered the 40 segments and LVS matched them), and the curvature null is not taken on the drawn value.
     - LVS of signoff/anotherm_core.toml.
   * - C7
     - medium
     - No bench printed the saturation margins of either core.
     - The cores' temperature bench prints vds minus vdsat in thermal voltages of every non-diode device of both cores at both temperature ends and both supply ends. Open: on the first cores the NMOS mirrors and their cascodes read -4.0 to 0.4 thermal voltages and the PTAT output device 1.1 to 1.5 (doc/results/ptat_temp_*.txt); the first rework lifted every device to 4.3 or more and the second to at least 2.38 (constant core), and neither was landed (C2)..
     - ``make review`` (review_ptat_temp at every corner).
   * - C8
     - medium
     - Ripple crossings: the PTAT ring crosses 156.25/4 and 156.25/3 MHz and the reference ring 156.25/7 and 156.25/8 MHz inside the range, between the ripple row's temperatures.
     - Open, a design failure: at typical the rings lock to the ripple over 0.73 to 1.44 C at the four crossings, against at most 0.5 C. The path is the ring's own supply (design benches benches/design/ripple_path_*.sp). An RC filter on each ring supply brought the worst to 0.63 C at typical and 0.57 C at slow and is not drawn or taken; what remains at the reference ring's 1/7 crossing is the level buffer on the raw supply (doc/design_notes.rst, Ring lock to the supply ripple). The ripple bench's 100 ps step reads 0.188 C at -40 C against 0.142 C at 50 ps.
     - ``make ripple-crossings`` (doc/results/ripple_crossings.txt).

Review of the drawn core
------------------------

The drawn core was read with its extraction in every transistor row, with DC temperature sweeps of both cores at the three corners and both supply ends and single-device operating points of the pair devices at 125 C. Its findings are D1 to D7, and D8 came from the corner crossings later. D4, D6, D7 and D8 are mended in this tree. D1 to D3 and D5 are for the redesign for accuracy and stay open; the model measures D1 to D3 where it can, and the figures below are from the model with parameters from block runs of the extracted core at each corner's own supply (``make sweep-model``, 2026-12-27, nominal devices) unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - high
     - Error after trim at 125 C at every corner. The PTAT pair device MP2 (256 um wide) leaks into its bulk, and in the kit's model this leak scales with width, so the 8:1 pair leaks 8:1 and the loop reads it as a PTAT error.
     - Open. Both branches should see the same leaking width at the same drain-bulk voltage, and the curvature is then nulled again. Bulk current as a share of its branch at 125 C (model): MP2 of the PTAT core 1.52, 1.51 and 1.44% at typical, slow and fast, MP1 0.055, 0.069 and 0.041%; the constant core's pair 0.12, 0.12 and 0.11% (MP2) and 0.014, 0.016 and 0.011% (MP1). At slow the error after trim reads 3.98 C at 1.08 V and 5.64 C at 1.32 V (model, CI of commit 26946aa).
     - The model bench prints each pair device's bulk share (``bulk_share_*``); trim_error rows.
   * - D2
     - high
     - The constant core's mirror MN2 is held below saturation by its cascode at typical and fast, 125 C, so the mirror ratio drifts with temperature and the constant current turns up at the hot end at fast.
     - Open. An NMOS mirror in moderate to strong inversion with a replica-biased cascode, mended with D1, then the rsil null taken again on the drawn serpentine (C6). The cores' current ratio alone leaves 1.31, 3.17 and 2.22 C after trim at typical, slow and fast (model, ``trim_error_cores_c``).
     - trim_error rows; the model's split of the error after trim.
   * - D3
     - medium
     - The rings' own temperature behaviour adds to the error after trim, because the two rings run at different and differently moving currents. The ring table of the older composition stopped below the current of fast, 125 C.
     - Open for the redesign. The model's ring table spans each run's own core currents with a 2% margin, and a point outside it stops the model. Error after trim 2.90, 3.98 and 1.56 C at typical, slow and fast (worst over -40 to 125 C), of which the cores' current ratio alone leaves 1.31, 3.17 and 2.22 C and the rings' share is 1.59, 1.00 and 1.44 C (worst of each part over the range, model).
     - The model's split (``trim_error_cores_c``, ``trim_error_rings_c``); trim_error rows.
   * - D4
     - medium
     - supply_shift at slow, 27 C reads 1.97 C against 2.0 C.
     - Mended with D8: the ratio of the core currents at 27 C spans 1.020 to 1.054 over the corners and crossings, against 0.874 to 1.141 before (schematic), and the row reads 0.219 C at slow.
     - supply_shift and supply_shift_stretch at every corner (``signoff sim supply``, 2026-12-27, extracted core).
   * - D5
     - medium
     - The rings lock to the ripple by 0.73 to 1.44 C at their harmonic crossings (C8); the likely seat is the level buffer drawing its charge through the shared supply at one fixed stage.
     - Open for the redesign. The model does not cover it.
     - ``make ripple-crossings`` (doc/results/ripple_crossings.txt, first stage load, not run again on this circuit).
   * - D6
     - medium
     - The curvature, mismatch, crossing, ripple-crossing and sweep records were made on the first drawn stage load, the sweep at typical only in 20 C steps, and the ring table did not reach every corner's current.
     - Mended for the sweep and the model. ``make sweep`` runs the whole circuit on the extracted core at 14 temperatures and each corner's own supply, ``make sweep-model`` writes the model's ratio and error after trim in 1 C steps, and ``make mismatch`` the model over 20 samples a corner (not run yet; doc/results/mismatch.rst holds the five samples a corner of the CI run of commit 4fe9d10, 14 of 15 of which ran); the composition of benches/design and its curvature record are retired. The crossing and ripple-crossing records stay marked as of the first stage load until the redesign changes the rings.
     - doc/results/sweep_*.txt (3.25, 3.98 and 1.51 C after trim at typical, slow and fast, make sweep of 2026-12-26) and sweep_model_*.txt, each naming the circuit's commit and its run.
   * - D7
     - medium
     - CI's wall time: 49.8 minutes on an idle machine, set by the ripple bench with a 60-minute allowance.
     - Mended. The ripple and supply benches run single whole circuits side by side, each from its dc walk, instead of two copies or four runs in one simulation (doc/design_notes.rst, Ripple bench cost, third cut). A ripple run took 8.0 to 8.2 minutes and 18 minutes of CPU, three side by side, against 37 minutes on an idle machine, so it keeps signoff's default 30 minutes and its 60-minute allowance is gone; a supply run 2.7 to 3.4 minutes. The shift reads 0.027, 0.069 and 0.086 C at -40, 27 and 125 C, and the supply shift 0.033, 1.903 and 1.136 C at typical, slow and fast (signoff sim, 2026-12-26). The model runs on the rings alone, without the cores, which stand still there, which cut a ring point from 73 to 43 s of CPU.
     - Bench times and CI's wall time in the README.
   * - D8
     - high
     - Slow transistors with fast passives: supply shift 3.24 C, the cores 13% apart.
     - Mended: a PTAT resistor of rhigh and rsil follows the passives as the constant core does.
     - The anotherm_crossings supply row.
