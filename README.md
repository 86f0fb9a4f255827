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

The rows of `signoff/anotherm.toml` run on the schematic with estimated wire loads. The core is drawn (`layout/anotherm_core.tcl`, 457 by 196 um, 89,589 um2) and signed off by `signoff/anotherm_core.toml` with DRC, LVS and its start-up row on the extraction, but on the extraction its rings run about seven times slower than on the schematic, so the other rows do not run on it yet (`doc/design_notes.rst`, Ring wiring load). "CI" is `.ci/run` on a fresh clone of commit 1d948f8 (2026-12-25) with an empty HOME, whose conversion at typical stopped with an Icarus 'time reversal' and was mended after it (the conversion row names its own runs); "signoff sim" names a run of one bench; "make X" names the target that wrote a record in `doc/results/`.

| Figure | Value | Limit | Run | View |
|---|---|---|---|---|
| conversion: code error at typical, slow, fast | 0.38, 0.06, 0.45 LSB | within 2 LSB | signoff sim conversion, 2026-12-25 | schematic |
| supply shift, 1.08 to 1.32 V at 27 C: typical, slow, fast | 0.51, 0.94, 0.52 C | at most 2 C (stretch 0.5 C, missed) | CI | schematic |
| ripple shift at typical: lowest and highest of -40, 27, 125 C | 0.16 to 0.22 C (highest at 125 C) | at most 0.5 C | CI | schematic (the row asks for the extracted core) |
| start-up of the PTAT core, worst | 1.32 us (slow, -40 C) | at most 2 us | CI | schematic |
| start-up of the constant core, worst | 0.99 us (slow, 125 C) | at most 2 us | CI | schematic |
| start-up of both cores, worst | 1.29 us | at most 2 us | signoff run signoff/anotherm_core.toml, 2026-12-25 | extracted |
| start-up over five mismatch samples, slowest | 1.33 us (slow, -40 C), 0.76 us (fast, 125 C) | at most 2 us | signoff sim startup --samples 5 (doc/results/mismatch.rst) | schematic |
| PTAT ring frequency, highest of both supply ends | 71.5 MHz (fast, 1.08 V) | at most 100 MHz | CI | schematic |
| ring frequencies at typical, 1.08 V, 27 C: PTAT, reference | 48.4 and 21.7 MHz; 6.6 and 2.9 MHz extracted | (window of 2^N reference cycles near 100 us) | signoff sim supply and sweep | schematic; extracted |
| analog power, typical, 27 C | 43.4 uW | at most 100 uW | CI | schematic |
| curvature after two-point trim at 0 and 100 C, worst over both supply ends: typical, slow, fast | 2.49, 4.97, 1.73 C | 1.5 C budget of the 3 C trim row (review C2) | make curvature (composed) | schematic |
| the same on the whole circuit at typical, 20 C steps: 1.08 V, 1.32 V | 2.53, 2.02 C | as above | make sweep | schematic |
| error after each mismatch sample's own trim, worst of 20: typical, slow, fast | 3.21, 4.16, 2.53 C | 3 C row, on the model (not built) | make mismatch (composed) | schematic |
| corner crossings (slow and cold with fast passives, fast and hot at 1.08 V, each process with the opposite passives) | every block works, start-up and ring frequency met in all five | rows met | make crossings (doc/results/crossings.rst) | schematic |
| ring lock to the ripple at its four crossings, typical | 0.73 to 1.44 C | at most 0.5 C (review C8), missed | make ripple-crossings | schematic |
| ratio change of both rings alone from 1.08 to 1.32 V at fast: unequal, equal currents | -0.034%, -0.022% | (review C1) | make blocks, ring_pair_supply | schematic |
| headroom of the core devices, lowest: typical, slow, fast | -3.5, -2.8, -4.0 thermal voltages | at least 4 (review C7), missed | make review, ptat_temp | schematic |
| DRC, LVS of anotherm_core | 0 errors, match | 0, match | signoff run signoff/anotherm_core.toml | layout |
| planted faults: PTAT injectors held off; ring stage drawn without its load | caught by startup_ptat; caught by LVS | caught | CI | schematic; layout |
| CI wall time, fresh clone, 8 cores | 45 min (2714 s, with one or two other simulations on the machine) | aim 30 min, over: the ripple bench sets it | CI | |

The ripple bench is the longest: about 25 minutes for its rippled run and 5 minutes for each of its two trim runs a temperature on a loaded machine, and its three temperatures run side by side, so it sets CI's wall time with the fault reruns after it (about 6 minutes). The supply bench takes about 15 minutes a corner, the start-up and ring_frequency benches 2 to 3 minutes a run. `make sweep` needs about 200 s of CPU a point, so the full sweep of 204 points does not fit a CI run.

The layout of the core (`make layout-png`):

![anotherm_core](doc/layout.png)

Of the review of the first circuit, C1, C3, C4 and C5 are mended; C2, C6, C7 and C8 are measured and open (`doc/design_review.rst`). The rows of the model (trim error, noise, monotonic code, agreement), the logic bench and the OpenROAD flow have no bench yet. They stand in `signoff/pending` with the parts not built yet and the measured misses, and CI prints that list.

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
