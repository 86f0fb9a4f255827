# Anotherm

Anotherm is an on-die temperature sensor for IHP SG13G2 at 1.2 V. A ring oscillator starved by a PTAT current is counted against a second ring starved by a near-constant current. Both rings share one supply, so a supply shift moves both alike and cancels to first order in their frequency ratio. The control logic counts PTAT-ring edges during 2^N reference-ring cycles and returns the count as a 14-bit code. Trim at 0 and 100 C is computed off chip from two codes.

```
               en                                              clk rst_n start en
               |                                                |    |    |    |
  +------------+---------- anotherm_core ------------+      +-------------------+
  |  startup --+--> ptat_bias  --iptat-->  ring5     |-->   | level_buffer x2   |
  |            +--> const_bias --iconst--> ring11    |-->   |                   |
  +--------------------------------------------------+      +--+-----------+----+
               anotherm_analog (core and buffers)              | clk_ptat  | clk_ref
                                                           +---+-----------+----+
                                                           |   anotherm_ctrl    |--> code[13:0]
                                                           |  (SystemVerilog)   |--> done
                                                           +--------------------+
```

## Results

The datasheet, `doc/datasheet.rst`, gives every figure of the specification with the run that made it, and its plots in `doc/plots/` are made by `make plots` from the records in `doc/results/`. The table below holds the same figures and more.

The rows of `signoff/anotherm.toml` run on the drawn core, extracted by Magic with its capacitance (`layout/anotherm_core.tcl`, 431 by 188 um, 81,112 um2), with the level buffers and the logic as schematic and RTL; signoff marks those runs "schematic" in its tables because the level buffers are. `signoff/anotherm_core.toml` signs off the drawn core alone with DRC, LVS and its start-up row on the extraction. "signoff sim" names a run of one bench on the final circuit of this tree (2026-12-25, runs in build/sim_ext, not kept); "make X" names the target that wrote a record in `doc/results/`, whose header names the circuit it ran on.

| Figure | Value | Limit | Run | View |
|---|---|---|---|---|
| conversion: code error at typical, slow, fast | 0.25, 0.32, 0.27 LSB | within 2 LSB | CI of commit 26946aa, conversion bench | extracted core |
| supply shift, 1.08 to 1.32 V at 27 C: typical, slow, fast | 0.205, 0.219, 0.061 C | at most 2 C (stretch 0.5 C, met at all three) | CI of commit 26946aa, supply bench | extracted core |
| supply shift at the crossings, each trimmed at its own supply: slow transistors with fast passives (1.08 V), fast transistors with slow passives (1.32 V) | 0.118, 0.512 C | at most 2 C (signoff/anotherm_crossings.toml) | signoff sim supply (2026-12-27) | extracted core |
| ripple shift at typical, ratio read over 2 us after the first 1 us under the ripple: -40, 27, 125 C | 0.035, 0.0005, 0.007 C | at most 0.5 C | CI of commit 26946aa, ripple bench | extracted core |
| start-up of both cores, worst: typical, slow, fast | 0.95, 1.22, 1.00 us (slow: PTAT at -40 C) | at most 2 us | CI of commit 26946aa, startup bench | extracted core |
| start-up over five mismatch samples, slowest | 1.33 us (slow, -40 C), 0.76 us (fast, 125 C) | at most 2 us | signoff sim startup --samples 5 (the older doc/results/mismatch.rst, in the history) | schematic, first stage load |
| PTAT ring frequency, highest of both supply ends | 89.6 MHz (fast, 125 C, 1.08 V) | at most 100 MHz | CI of commit 26946aa, ring_frequency bench | extracted core |
| ring frequencies at typical, 27 C, 1.08 and 1.32 V: PTAT, reference | 53.7 and 45.0 MHz, 23.4 and 19.6 MHz | (window of 2^11 reference cycles near 100 us: 87 to 104 us) | CI of commit 26946aa, ring_frequency bench | extracted core |
| analog power, typical, 27 C | 55.2 uW | at most 100 uW | CI of commit 26946aa, power bench | extracted core |
| wiring on each ring stage output | 8.1 to 8.6 fF (schematic estimate 7 fF) | | signoff extract, doc/design_notes.rst (Ring wiring load) | extracted core |
| error after two-point trim at 0 and 100 C, -40 to 125 C, nominal devices: typical, slow, fast | 2.90, 3.98, 1.56 C; the cores' current ratio alone leaves 1.31, 3.17, 2.22 C and the rings' share is 1.59, 1.00, 1.44 C | at most 3 C (stretch 1.5 C), missed at slow; at the supply ends 2.43 and 2.78 C (typical, 1.08 and 1.32 V), 5.64 C (slow, 1.32 V), 1.46 C (fast, 1.08 V) (CI of commit 26946aa, model bench) | make sweep-model (doc/results/sweep_model_*.txt) | model of the extracted core |
| error after each mismatch sample's own trim, five samples a corner: typical, slow, fast | 1.88 to 5.32 C, 3.82 to 4.93 C, 1.56 to 3.49 C | at most 3 C, missed | CI of commit 26946aa, trim_error row (doc/results/mismatch.rst, make mismatch-record) | model of the extracted core |
| noise of one conversion from 10 Hz: typical, slow, fast | 0.120, 0.097, 0.152 C rms (from 1 mHz, an estimate from .noise: 0.185, 0.149, 0.237) | at most 0.1 C rms, missed at typical and fast | make sweep-model | model of the extracted core |
| least rise of the code between 1 C steps at 1.08 and 1.32 V: typical, slow, fast | 21.8 and 23.2, 20.6 and 22.0, 22.5 and 23.3 LSB | at least 0.5 LSB | CI of commit 26946aa, model bench | model of the extracted core |
| model against the whole circuit on transistors at -25, 45 and 100 C: typical, slow, fast | 0.035, 0.053, 0.036 C | at most 0.5 C | CI of commit 26946aa, agreement bench | model; extracted core |
| error after trim on the whole circuit, each corner at its own supply, 14 temperatures: typical, slow, fast | 3.25, 3.98, 1.51 C (at 125, 125, -40 C) | as above | make sweep | extracted core |
| code slope at N = 11, least from -40 to 125 C: typical, slow, fast | 21.7, 21.4, 21.1 LSB/C | at least 10 LSB/C (budget of the monotonic row) | make sweep | extracted core |
| corner crossings (slow and cold with fast passives, fast and hot at 1.08 V, each process with the opposite passives) | every block works, start-up and ring frequency met in all five (start-up 1.23 us at most, PTAT ring 89.6 MHz at most) | rows met | make crossings (doc/results/crossings.rst) | extracted core |
| ring lock to the ripple at its four crossings, typical | 0.73 to 1.44 C | at most 0.5 C (review C8), missed | make ripple-crossings | schematic, first stage load |
| headroom of the core devices, lowest: typical, slow, fast | -3.45, -2.80, -4.04 thermal voltages | at least 4 (review C7), missed | make review, ptat_temp | schematic |
| logic bench at N = 11: failed checks, unknown output bits | 0, 0 (220 codes over two runs, and the reset test) | 0, 0 | signoff sim logic (2026-12-26, 30 s), ring frequencies from doc/results/sweep_model_*.txt (make sweep-model) | RTL, ring clocks from the model of the extracted core |
| worst slack of the routed logic, 5% derate: setup at slow, fast | 5.588, 6.425 ns | at least 0 | CI of commit 26946aa, flow bench | anotherm_ctrl as routed, OpenRCX extraction |
| worst slack of the routed logic, 5% derate: hold at slow, fast | 0.273, 0.117 ns | at least 0 | CI of commit 26946aa, flow bench | anotherm_ctrl as routed, OpenRCX extraction |
| violations left by the detailed router | 0 | 0 | CI of commit 26946aa, flow bench | anotherm_ctrl as routed |
| DRC, LVS of anotherm_core | 0 errors, match | 0, match | signoff run signoff/anotherm_core.toml | layout |
| planted faults: PTAT injectors held off; PTAT mirror at minimum length; ring stage drawn without its load; logic window counter compared with 2^N | caught by startup_ptat; caught by monotonic; caught by LVS; caught by logic_bench (924 failed checks) | caught | CI of commit 0020d8d (the three of signoff/anotherm.toml in 950 s; the logic fault with 924 failed checks in a patched copy by python3 -m anotherm logic, 2026-12-26); the layout fault by signoff/anotherm_core.toml | extracted core; model; layout; RTL |
| CI, fresh clone, 8 cores | green in 4263 s, 71 min (commit 0020d8d, 2026-12-26, nothing else on the machine): the spec check took 2838 s with only trim_error and noise failing, both pending; its three fault reruns 950 s, all caught; signoff/anotherm_core.toml about 7 minutes, SIGNOFF PASS. 4061 s at commit 4fe9d10 before the logic and flow benches | aim 30 min, limit 120 min; every run at most 30 min | CI | |

"First stage load" marks records made before the ring stage was redrawn, on the schematic with a stage wire estimate of 3 fF, where the rings ran about 40% faster than the drawn ones (48.4 and 21.7 MHz at typical, 1.08 V, 27 C), so their crossings sit at other temperatures. They have not been run again on this circuit.

Bench times, CPU of one run: model about 8 minutes (its 12 ring points take all but a few seconds); agreement about 20 over two ngspice jobs; ripple 18 minutes over four jobs, 8 minutes of wall time with its three temperatures side by side; supply 8 to 10 minutes over four jobs, about 3 minutes of wall time; conversion about 8 minutes on a quiet machine and 20.6 minutes by its time-out beside the model runs (CI of commit 6b83ddd); start-up and ring_frequency 3 to 5 (signoff sim, 2026-12-26); logic 34 s of one core (python3 -m anotherm logic, 2026-12-26); the OpenROAD flow 135 to 154 s of wall time and 130 to 149 s of CPU on one core (two runs of signoff sim flow, 2026-12-26, beside other jobs), 162 s in CI of commit 0020d8d. Every bench keeps signoff's default 30 minutes a run. CI runs the benches of signoff/anotherm.toml side by side on 8 cores, among them 24 model runs (five mismatch samples, the nominal and both supply ends at each corner) and 3 agreement runs, then the reruns of its two faults (6 model runs for the monotonic row), and then signoff/anotherm_core.toml (about 6.5 minutes). In the CI run of commit 4fe9d10 the longest runs took 13 to 16.6 minutes (conversion), 13.6 (power), 11.4 to 13.1 (ripple), 4.7 to 11.9 (model), 6.7 to 7.6 (agreement) and 5.2 to 6.8 (supply) of wall time, each inside its 30 minutes. CI's wall time, 68 minutes there and 71 with the logic and flow benches (commit 0020d8d), is set by the spec check's CPU, most of it the model runs (about 200 CPU minutes), and is over the 30-minute aim. `make sweep` runs each of its 42 points (three corners, 14 temperatures) as one signoff sim with its own extraction of the core. A point took 256 to 478 s of CPU, and the 42 points took 15,966 s of CPU and 76 minutes of wall time four at a time on a shared machine (2026-12-26), so the sweep does not fit a CI run. `make sweep-model` takes about 8 minutes, its three corners side by side, and `make mismatch` 60 model runs, about 8 CPU hours; it has not been run, and doc/results/mismatch.rst holds the five samples a corner of a CI run (`make mismatch-record`).

The layout of the core (`make layout-png`):

![anotherm_core](doc/layout.png)

Of the review of the first circuit, C1, C3, C4 and C5 are mended; C2, C6, C7 and C8 are measured and open. Of the review of the drawn core, D4, D6, D7 and D8 are mended, and D1 to D3 and D5 are measured by the model and open for the redesign for accuracy (`doc/design_review.rst`). The trim and noise rows of the model are measured misses. They stand in `signoff/pending` with their figures, and CI prints that list.

## Blocks

| Block | View | Content |
|---|---|---|
| ptat_bias | xschem | weak-inversion beta multiplier, PMOS pair K = 8, rhigh and rsil resistor in an n-well on vdd, cascoded NMOS mirror and output |
| const_bias | xschem | the same topology in strong inversion, PMOS pair K = 4, rsil resistor |
| startup | xschem | one circuit for both cores, drives both gate nodes of a core until a current ratio of 4 is sensed |
| ring_stage | xschem | current-starved inverter with L = 0.5 um starve devices, enable devices, a tap buffer as the level buffer's input load and a MIM load |
| ring_bias | xschem | the ring's input diode and the cascoded mirror into its PMOS bias diode, both gates decoupled |
| ring5, ring11 | SPICE | one ring_bias and 5 or 11 ring_stage instances; the first stage's enable is active |
| level_buffer | xschem | current-limited inverter with hysteresis, then a sized inverter |
| anotherm_core, anotherm_analog | SPICE | the levels above the leaves, in `spice/` |
| anotherm_core layout | Magic Tcl | `layout/anotherm_core.tcl` (`make layout`), drawn from the kit's device generators; judged by `signoff/anotherm_core.toml` |
| anotherm_ctrl | SystemVerilog | start request held until acknowledged, guard of 64 reference cycles, window of 2^N reference cycles, 14-bit saturating count, watchdog of 2^16 clk cycles |

The text of level_buffer.sch was first written out by a short script, which was not kept. The schematic is the source since and is edited as such.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vddd | supply | 1.08 to 1.32 V, one net at the top, separate so that analog power can be measured |
| vss | ground | common ground and substrate |
| en | input | 1 powers the cores and rings; 0 aborts a conversion and clears every clock domain |
| rst_n | input | asynchronous reset of the logic, active low |
| start | input | synchronous to clk; a conversion begins on its rising edge, and start must return low before the next one |
| clk | input | logic clock, 10 to 100 MHz |
| code[13:0] | output | PTAT-ring edges counted during 2^N reference-ring cycles; 0 marks an aborted conversion |
| done | output | high from the end of a conversion until the next start, reset or en low |

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice with XSPICE and d_cosim, xschem, Magic, KLayout (its Python module, for the layout plot), Icarus Verilog, OpenROAD-flow-scripts with OpenROAD, Yosys and KLayout (`FLOW_HOME` set to its flow folder), Python 3.11 with pip, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

One whole-circuit conversion at typical (N = 4, clk at 100 MHz), which prints the code, the expected code and the ring ratio:

    make convert

The tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make test

Both commands install the Python packages and build the netlists, the logic image and the package into `build/` first. `bash .ci/run` does the same as CI, with the system packages too, and prints `signoff/pending`. Its wall time on 8 cores is given under Results.

The measurement code and the sensor model are the Python package `anotherm` (`python3 -m anotherm ratio|conversion|shift|trim|sweep|model|agreement|ripple|supply|logic|flow|model-sweep|mismatch|mismatch-errors|supply-sweep`). It reads ngspice raw files, finds interpolated ring edges, computes the ratio over a window and applies the two-point trim. The model (`anotherm/model.py`) composes the reading from block runs of the extracted core at the bench's corner, sample and supply (`anotherm/modelbench.py`, decks in `benches/model/`): DC temperature sweeps of both cores, .noise of their output currents, and each ring's frequency at three currents and four temperatures. `make sweep`, `make sweep-model`, `make supply-sweep` and `make mismatch` write their records in `doc/results/`, and `make plots` draws the datasheet plots from them. The design benches of the review findings run with `make review` and write to `doc/results/`. The review table is in `doc/design_review.rst`, and each design failure met so far is in `doc/design_notes.rst`. The agreement, ripple and supply benches run whole analog circuits side by side, each started from its dc walk with the rings kicked (`benches/model/circuit.sp`; `anotherm/circuitbench.py`).

## Logic bench

The bench `logic` of `signoff/anotherm.toml` runs anotherm_ctrl at N = 11 in Icarus (`benches/logic_bench.sv`, driven by `anotherm/logicbench.py`). Its ring clocks are the model's ring frequencies, read by column name (f_ptat_mhz, f_ref_mhz) from `doc/results/sweep_model_CORNER.txt` at the typical, slow and fast corners, from -40 to 125 C in 5 C steps (34 points a corner). Each ring period carries 0.5% rms of Gaussian jitter from a seeded generator, which moves every edge against clk and the other ring. A missing record, column or temperature stops the bench with an error. The 5 C step spans every ratio of the range at each corner, and a finer step adds codes but no new logic case.

| Run | clk | Seed | Content |
|---|---|---|---|
| logic_bench | 100 MHz | 1 | a conversion at each of the 102 points, 28 handshake sequences spread over them |
| logic_bench | 10 MHz | 2 | the same points and sequences |
| tests/logic/tb_reset.sv | 100 MHz | none (fixed ring periods) | the reset test at N = 11 |

Every code must lie within one edge of the PTAT edges that the bench generated between the reference edge that opens the window and the 2^N-th reference edge after it. The window must open 64 reference edges after the acknowledge, and done must rise within four PTAT periods and five clk periods of the window's end. The edge count must agree with 2^N times the model's ratio within its jitter spread. The sequences are en low in the window (300 ns, 20 us, 1.5 ns) and in the guard, reset in the window, reset with start held over its release, start held over a conversion, starts during a conversion, en low while idle, back-to-back starts, a dead PTAT or reference ring from the start and one that stops in the window (watchdog of 2^16 clk cycles, code 0). Code and done are sampled at every change and clk edge from the first reset on, and each unknown bit counts.

| Figure | Content |
|---|---|
| failures | failed checks of both runs and the reset test |
| reset_unknowns | unknown bits of code and done from the first reset on, in both runs and the reset test |

## Logic flow

anotherm_ctrl (N = 11) goes through the stock OpenROAD flow on the platform ihp-sg13g2 with `flow/run.sh`, which the `flow` bench runs. The script empties `build/flow` (or the folder given as its argument), runs the flow to the routed and filled layout on one core, and prints the five figures of the flow rows. `flow/config.mk` reads the RTL with read_slang and repairs at the slow and fast Liberty corners with a hold margin of 0.1 ns. `flow/constraint.sdc` holds the clocks and port delays.

| Clock | Period | Source |
|---|---|---|
| clk | 10 ns | host clock, 10 to 100 MHz |
| clk_ptat | 10 ns | PTAT ring, 89.6 MHz at most on the extracted core and 100 MHz by the specification |
| clk_ref | 28 ns | reference ring, 27.9 MHz at most at each corner's own supply (make sweep, extracted core, fast, -40 C, 1.32 V) and 33.7 MHz at most over 1.08 to 1.32 V (CI of commit 26946aa, model, fast, -40 C, 1.08 V) |

The three clocks are asynchronous groups. Flags cross through two-flop synchronisers, the ring domains are cleared asynchronously, and clk samples the count bus only after the PTAT domain has stopped counting and its flag has passed a synchroniser. Cell and net delays are derated by 5% early and late. After the flow, `flow/slack.tcl` times `6_final.odb` again with one corner loaded at a time, the SDC and the flow's own OpenRCX extraction. The extraction has a single nominal RC corner, which serves both Liberty corners. The violation count is the number of markers in the detailed router's report, and it must agree with the router's last pass in its log. `python3 -m anotherm flow` reads both and fails on a missing or unreadable report.

The platform's routing tracks miss the cells' grid, and pin access on them alone took 96 s of the flow's 255 s of stage time (a run of 2026-12-26). `flow/make_tracks.tcl` puts Metal1 to Metal5 on the cells' grid (0.48 by 0.42 um) instead, and `flow/fastroute.tcl` lowers the capacity of each layer by 30% for global routing. With both, the stages took 94 s. The fill uses plain fill cells without the platform's decap cells. The flow's own `make lvs` fails as installed and is not run.
