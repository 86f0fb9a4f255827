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

Every figure below is from the schematic with estimated wire loads (nothing is drawn yet). The run that made it is named beside it: "signoff run" is `signoff run signoff/anotherm.toml` of 2026-12-25 on the circuit of this tree, which CI repeats, and "make review" wrote the files in `doc/results/`. `make convert` and `make review` print them again, and `signoff run signoff/anotherm.toml` prints every row.

| Figure | Value | Limit | Run | View |
|---|---|---|---|---|
| conversion, typical: code, expected code, ring ratio | 36, 35.62, 2.2264 (0.38 LSB) | within 2 LSB | signoff run, conversion, typical | schematic |
| conversion, slow: code, expected code, ring ratio | 27, 27.39, 1.7122 (0.39 LSB) | within 2 LSB | signoff run, conversion, slow | schematic |
| conversion, fast: code, expected code, ring ratio | 48, 48.04, 3.0028 (0.04 LSB) | within 2 LSB | signoff run, conversion, fast | schematic |
| supply shift, 1.08 to 1.32 V at 27 C: typical, slow, fast | 0.42, 1.65, 3.13 C | at most 2 C | signoff run, supply | schematic; fast unmet, in signoff/pending |
| ripple shift at typical: -40, 27, 125 C | 0.25, 0.11, 0.09 C | at most 0.5 C | signoff run, ripple | schematic (the row asks for the extracted core, not drawn yet) |
| start-up of the PTAT core, worst, current into its ring | 1.31 us (slow, -40 C) | at most 2 us | signoff sim, startup, every corner, 2026-12-25 | schematic |
| start-up of the constant core, worst, current into its ring | 1.01 us (slow, 125 C) | at most 2 us | signoff sim, startup, every corner, 2026-12-25 | schematic |
| PTAT ring frequency, highest of both supply ends | 80.0 MHz (fast, 1.08 V) | at most 100 MHz | signoff sim, ring_frequency, every corner, 2026-12-25 | schematic |
| analog power, typical, 27 C | 40.3 uW | at most 100 uW | signoff run, power | schematic |
| planted fault (PTAT injectors held off) | caught by startup_ptat | caught | signoff run, faults | schematic |
| core output current change, 1.08 to 1.32 V, typical, 27 C: PTAT, constant, their ratio | 1.22%, 1.51%, -0.29% | (review R1) | make review, core_supply_typical | schematic |
| PTAT diode device, lowest, -40 to 125 C: typical, slow, fast | 8.29, 9.48, 7.09 thermal voltages | (review R4) | make review, ptat_temp | schematic |
| worst off-state current on a core node, fast, 1.32 V, 125 C | 0.011% of the node current | 0.1% (review R10) | make review, off_leakage_fast | schematic |
| PTAT core at typical, 27 C: branch and output current | 1.368 uA, 2.690 uA | (review R11) | make review, ptat_op_typical | schematic |
| CI wall time, fresh clone, 8 cores | 32.6 min (1958 s) before the ring_frequency bench and the new start-up bench, above the aim: the third ripple run waits for a free slot, then the fault reruns take 7 min. Not measured again with the six ring_frequency runs (about 2.5 min each) | aim 30 min | .ci/run on a fresh clone, 2026-12-25 | |

Of the review of the first circuit (C1 to C8 in `doc/design_review.rst`) only C3 and C4 are mended in this tree. The start-up bench now times the current into each ring (C3) and the ring_frequency bench holds the PTAT ring's limit (C4). A first rework of the rings and cores met the supply row at every corner but stopped the ripple bench, so it was taken back; `doc/design_notes.rst` gives its figures under Rework of the rings and cores.

The rows of the model (trim error, noise, monotonic code, agreement), the logic bench and the OpenROAD flow have no bench yet. They stand in `signoff/pending` with the parts not built yet, and CI prints that list.

## Blocks

| Block | View | Content |
|---|---|---|
| ptat_bias | xschem | weak-inversion beta multiplier, PMOS pair K = 8, rppd resistor, cascoded NMOS mirror and output |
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

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice with XSPICE and d_cosim, xschem, Magic, KLayout (its Python module, for the layout plot), Icarus Verilog, Python 3.11 with pip, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

One whole-circuit conversion at typical (N = 4, clk at 100 MHz), which prints the code, the expected code and the ring ratio:

    make convert

The tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make test

Both commands install the Python packages and build the netlists, the logic image and the package into `build/` first. `bash .ci/run` does the same as CI, with the system packages too, and prints `signoff/pending`. Its wall time on 8 cores is given under Results.

The measurement code is the Python package `anotherm` (`python3 -m anotherm ratio|conversion|shift|trim`). It reads ngspice raw files, finds interpolated ring edges, computes the ratio over a window and applies the two-point trim. The design benches of the review findings run with `make review` and write to `doc/results/`. The review table is in `doc/design_review.rst`, and each design failure met so far is in `doc/design_notes.rst`.
