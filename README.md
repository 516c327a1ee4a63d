# jamb-tap

jamb-tap is a critical-path replica monitor for the adaptive supply loop of a processor on IHP SG13G2. On every cycle of a 125 MHz clock it returns a fresh 7-bit code for the speed of the processor's scalable rail (vmon, 0.80 to 1.20 V), and an up, hold or down flag against a static target code, so a regulator sees a droop within two cycles.

The rising clock edge launches an edge into a line of 128 INV-NOR stages powered from vmon. The falling edge fires 127 StrongARM flip-flops on the core rail, each comparing a stage's NOR node n[k] with its inverter node i[k], so the bank holds a thermometer code of how far the edge travelled in the high phase. While the clock is low the NOR inputs hold every stage cleared, so every cycle starts from the same state. Logic on the core rail removes bubbles, encodes the code and compares it with the target. The code is untrimmed: it rises with vmon, falls on a slow die and counts the receiver's duty-cycle distortion.

```
            +---------+ launch  +------------------------------+ i1..i127, n1..n127 +-----------+ q1..q127 +-------+
 clk_in --->|   rx    |-------->| line: 128 INV-NOR stages     |------------------->| saff_bank |--------->| logic |--> code[6:0]
 (vdd)      | (vdd)   |-------->| (vmon), clear on NOR inputs  |                    | (vdd)     |          | (vdd) |--> up, down
            |         | clear   +------------------------------+                    +-----------+          +-------+
            |         |-- strobe_root -->[ strobe: tree of 149 drivers, 128 leaves ]--strobe1..127-->^  clk_logic -->^   target[6:0]
            +---------+-- clk_logic -------------------------------------------------------------------------------^
```

## Results

The rows of `signoff/jamb_tap.toml` are judged on the whole circuit with the drawn line's capacitance-only extraction in place of its schematic; rx, the strobe tree, the flip-flop bank and the logic are schematics and RTL. The figures come from the CI run of 2026-12-23 on a clean clone (`.ci/run`). The reference manual with the transfer tables, the model, power, mismatch, temperature, duty cycle, jitter and the logic's timing is `doc/datasheet.rst`.

| Row | Limit | Typical | Slow | Fast | Testbench |
|---|---|---|---|---|---|
| staircase_monotonic (reversed pairs) | 0 | 0 | 0 | 0 | staircase |
| step_width (widest step, 0.85 to 1.20 V) | 30 mV max | 7.468 mV | 8.234 mV | 6.680 mV | transfer |
| slow_separation at 1.00 V, 27 C | 4 LSB min | 14 LSB | | | separation |
| fast_separation at 1.00 V, 27 C | 4 LSB min | 19 LSB | | | separation |
| droop_latency (rising edges) | 2 max | 1 | 1 | 1 | staircase |
| mismatch_span, 20 seeds at 1.00 V | 3 LSB max | 1 LSB | | | mismatch |
| power, both rails with the routed logic | 3 mW max | 1.28 mW | | | power |
| model_agreement (model against whole-core cycles at the five staircase levels) | 2 LSB max | 0 LSB | 1 LSB | 0 LSB | model |
| midscale_typical (code at 1.00 V) | 48 to 80 | 60 | | | staircase |
| flag_every_corner (wrong flags) | 0 | 0 | 0 | 0 | staircase |
| logic_bench (failed checks) | 0 | 0 of 144174 | | | logic_bench |
| logic_reset (unknown outputs) | 0 | 0 | | | logic_reset |
| logic_setup_slack, slow and fast Liberty, 5% derate | 0 ns min | 0.370 ns | | | logic_flow |
| logic_hold_slack, slow and fast Liberty, 5% derate | 0 ns min | 0.075 ns | | | logic_flow |
| logic_route (detailed-route violations) | 0 | 0 | | | logic_flow |
| stage_uniformity (widest stage above the mean, `signoff/line.toml`) | 10% max | 1.175% | 1.435% | 2.189% | line_delay |
| fine_step_model (stretch, widest step below 1.00 V, model) | 10 mV max | 7.688 mV | | | model |

Codes of the staircase, one cycle each, registered by the logic in d_cosim (same CI run):

| Rail (V) | 0.80 | 0.85 | 0.95 | 1.05 | 1.20 | 1.05 | 1.05, droop | 1.00 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|
| typical | 31 | 38 | 53 | 68 | 93 | 68 | 61 | 60 | 60 |
| slow | 19 | 25 | 38 | 52 | 75 | 52 | 45 | 45 | 45 |
| fast | 50 | 58 | 74 | 90 | 115 | 90 | 83 | 82 | 82 |

The model testbench compares the model with one whole-core cycle at each staircase level. Against the staircase's own codes the model differs by up to 2 LSB at typical (91 against 93 at 1.20 V) and 1 LSB at slow and fast. The shared 20 ps Gear step reads single cycles low near the top of the range (one cycle at 1.20 V typical reads 94 with 5 ps steps), as the datasheet's model section describes.

The whole CI run (`.ci/run`) took 39.8 min of wall time and 219 min of CPU time (user) on this machine's eight cores, and ended `SIGNOFF PASS` for `signoff/jamb_tap.toml` and for `signoff/line.toml`. The CPU time is over the project's aim of 180 minutes. Wall time of each testbench in the same run, with both configurations side by side (every simulation is one ngspice thread; transfer, separation, mismatch and model run three at once, and the OpenROAD flow two threads):

| Testbench | Typical | Slow | Fast |
|---|---|---|---|
| staircase | 33.0 min | 28.4 min | 34.8 min |
| transfer | 12.0 min | 11.9 min | 12.4 min |
| model | 10.8 min | 8.5 min | 8.6 min |
| mismatch | 16.6 min | | |
| power | 16.3 min | | |
| separation | 4.2 min | | |
| logic_flow | 4.8 min | | |
| logic_bench, logic_reset | 0.5 min | | |
| line_delay (`signoff/line.toml`) | 5.4 min | 5.7 min | 5.0 min |

The build runs the OpenROAD flow once more for the power testbench's netlist (3.0 min wall, 3.9 min of CPU time).

Four planted faults are caught in the same run: flip-flop inputs wired crossed (`tests/faults/saff_inputs_crossed.patch`) and the strobe root's second inverter gated from the wrong phase (`tests/faults/strobe_root_phase.patch`) fail slow_separation, a via left out of the line's unit (`tests/faults/line_i_via_missing.patch`) fails the line's LVS, and a majority term dropped from the bubble filter (`tests/faults/logic_majority_term_dropped.patch`) fails logic_bench. The strobe-phase fault moves the model's `window_ns` from 4.02 ns to -0.03 ns at typical (one whole-core cycle of the patched rx, outside CI), because the strobe leaves then rise 33 ps ahead of the launch.

Stage delay along the line at vmon 1.00 V, from one long launch of rx and line with the flip-flop bank on every tap (`line_delay`; the extracted line from the same CI run, the schematic with its estimated wire loads of 1 fF on each tap from a run of 2026-12-23 outside CI). Stage 1 is left out, because its input is rx's launch:

| Line | Corner | Mean stage | Widest stage | Narrowest stage | Turn stage (65) | Widest above mean |
|---|---|---|---|---|---|---|
| extracted | typical | 68.85 ps | 69.66 ps (65) | 68.45 ps (103) | 69.66 ps | 1.18% |
| extracted | slow | 92.17 ps | 93.49 ps (65) | 91.81 ps (2) | 93.49 ps | 1.44% |
| extracted | fast | 50.19 ps | 51.29 ps (65) | 49.67 ps (68) | 51.29 ps | 2.19% |
| schematic | typical | 69.97 ps | 70.03 ps (127) | 69.93 ps (118) | 70.00 ps | 0.08% |
| schematic | slow | 92.12 ps | 92.31 ps (15) | 91.98 ps (79) | 92.09 ps | 0.20% |
| schematic | fast | 52.17 ps | 52.53 ps (13) | 51.74 ps (86) | 52.20 ps | 0.71% |

The turn is the widest stage of the extracted line at every corner, by about 1 ps, because its n wire hops a row height on Metal2.

Stage delay of one INV-NOR stage with its tap loads at typical, each tap loaded by a grounded gate of the charge of a flip-flop input (`make stage-table`; the schematic with estimated wire loads on 2026-12-22, the extracted line on 2026-12-23):

| vmon (V) | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.05 | 1.10 | 1.15 | 1.20 |
|---|---|---|---|---|---|---|---|---|---|
| schematic (ps) | 131.6 | 107.9 | 90.8 | 78.0 | 68.3 | 60.6 | 54.5 | 49.5 | 45.4 |
| extracted (ps) | 131.6 | 107.3 | 89.9 | 77.0 | 67.1 | 59.4 | 53.3 | 48.3 | 44.1 |

## Crossings

Each block testbench was run once at the crossings that the specification's ranges allow (`make crossings`, run of 2026-12-23, the line extracted, the other blocks schematics). The targets are those of the plan: duty-cycle distortion within 30 ps, clear asserted at least 1.0 ns after the strobe leaf, the inverter nodes restored before the next launch (rx_unit's margin of tap i8 at 90% of vmon), a passed tap decided well within that gap, and no q or hold error in saff_unit, whose boundary case holds both inputs 10 mV apart about vmon/2 for 3.0 ns.

| Crossing | Process, passives, temp, vdd, vmon | Stage (ps) | DCD (ps) | Clear after leaf (ns) | Restore margin (ns) | Strobe insertion (ps) | Passed tap decided (ps) | Boundary decided (ps) | q, hold errors |
|---|---|---|---|---|---|---|---|---|---|
| slow, low rail | ss, wcs, -20 C, 1.08 V, 0.80 V | 220.4 | 6.8 | 1.45 | 0.97 | 312 | 361 | 4012 | 2, 2 |
| fast, low rail | ff, bcs, 105 C, 1.32 V, 0.80 V | 80.7 | -0.4 | 1.52 | 1.80 | 143 | 155 | 793 | 0, 0 |
| ss with bcs | ss, bcs, -20 C, 1.08 V, 0.80 V | | 6.8 | 1.16 | 1.27 | | 361 | 4012 | 2, 2 |
| ss with bcs | ss, bcs, -20 C, 1.08 V, 1.20 V | | 6.8 | 1.18 | 1.56 | | 282 | 1232 | 0, 0 |
| ff with wcs | ff, wcs, 105 C, 1.32 V, 0.80 V | | -0.4 | 2.07 | 1.26 | | 155 | 793 | 0, 0 |
| ff with wcs | ff, wcs, 105 C, 1.32 V, 1.20 V | | -0.4 | 2.08 | 1.32 | | 130 | 258 | 0, 0 |
| sf | sf, typ, 27 C, 1.20 V, 0.80 V | 125.5 | -3.2 | 1.36 | 1.71 | 195 | 231 | 4004 | 2, 2 |
| sf | sf, typ, 27 C, 1.20 V, 1.20 V | 42.6 | -3.2 | 1.37 | 1.81 | | 177 | 567 | 0, 0 |
| fs | fs, typ, 27 C, 1.20 V, 0.80 V | 141.9 | 10.5 | 1.53 | 1.44 | 200 | 215 | 2851 | 0, 0 |
| fs | fs, typ, 27 C, 1.20 V, 1.20 V | 45.5 | 10.5 | 1.54 | 1.64 | | 179 | 403 | 0, 0 |
| sf, cold | sf, typ, -20 C, 1.08 V, 0.80 V | 136.8 | -4.1 | 1.25 | 1.64 | 245 | 280 | 4002 | 2, 2 |
| sf, cold | sf, typ, -20 C, 1.08 V, 1.20 V | 42.2 | -4.1 | 1.26 | 1.73 | | 221 | 769 | 0, 0 |
| fs, cold | fs, typ, -20 C, 1.08 V, 0.80 V | 154.8 | 12.1 | 1.40 | 1.38 | 252 | 260 | 4018 | 2, 2 |
| fs, cold | fs, typ, -20 C, 1.08 V, 1.20 V | 45.1 | 12.1 | 1.42 | 1.59 | | 222 | 518 | 0, 0 |
| sf, hot | sf, typ, 105 C, 1.32 V, 0.80 V | 109.1 | -5.1 | 1.58 | 1.60 | 171 | 202 | 2799 | 0, 0 |
| sf, hot | sf, typ, 105 C, 1.32 V, 1.20 V | 43.0 | -5.1 | 1.59 | 1.67 | | 156 | 416 | 0, 0 |
| fs, hot | fs, typ, 105 C, 1.32 V, 0.80 V | 121.6 | 9.0 | 1.78 | 1.32 | 175 | 190 | 1205 | 0, 0 |
| fs, hot | fs, typ, 105 C, 1.32 V, 1.20 V | 45.9 | 9.0 | 1.79 | 1.47 | | 158 | 323 | 0, 0 |
| vmon over vdd | tt, typ, 27 C, 1.08 V, 1.20 V | 44.1 | 4.6 | 1.46 | 1.53 | 248 | 220 | 522 | 0, 0 |
| vmon over vdd | ss, wcs, -20 C, 1.08 V, 1.20 V | 53.8 | 6.8 | 1.47 | 1.26 | 312 | 282 | 1232 | 0, 0 |
| vmon over vdd | ff, bcs, 105 C, 1.08 V, 1.20 V | 35.4 | 0.1 | 1.53 | 1.64 | 199 | 175 | 304 | 0, 0 |

An empty cell is a testbench that the crossing does not reach (no kit passive in the line or the strobe tree, no vmon in the strobe tree). The strobe leaf skew is 0.0 ps at every crossing on the schematic, whose leaves are identical. The stage figure at slow and 0.80 V was taken with the 10 ns transient that the stage testbench now has.

The receiver, the strobe tree and the line meet every target at every crossing. The smallest strobe-to-clear gap is 1.16 ns (ss transistors with bcs passives, 0.80 V) and the smallest restore margin 0.97 ns (slow, 0.80 V). The flip-flop's static boundary case does not decide within 3.0 ns at vmon 0.80 V on ss (either passives), sf at 27 C and -20 C and fs at -20 C, and `make crossings` fails there. At 0.40 V common mode, slow and cold, the 0.5 um input pair carries about 16 nA, so the latch does not start. In the circuit the line keeps running after the strobe, so a boundary tap's inputs part by a full swing within one stage delay, and a tap whose edge crosses at the strobe decides in 346 ps at slow and 0.80 V. The case stands in `signoff/pending` with its figures, and `doc/failures.rst` records three attempts at it: bleed devices that decided wrongly, an assist pair that settles it at 23% more tap load, and a PMOS-input sense amplifier that settles the low end but stalls at vmon 1.20 V over a 1.08 V core rail.

Runs outside CI (2026-12-22, schematic with estimated wire loads):


| Run | Result |
|---|---|
| `make droop-phases`: staircase at slow with the droop 0.55, 2.0 and 7.8 ns after the seventh rising edge | droop latency 1, 2 and 2 rising edges; no reversal, no wrong flag, smallest gap 1.44 ns. The target prints midscale_typical as missed there, a row that applies at typical only |
| `make gap-crossings`: staircase at typical process with a 1.08 V core rail (vmon reaches 1.20 V) | smallest strobe-to-clear gap 1.45 ns; codes 31, 38, 52, 68, 91, 67, 60, 60, 60 with no reversal, droop latency 1, no wrong flag |
| two-cycle whole-circuit run at fast, before the solver options were settled | 17 ns in 530 s with the default solver at reltol 1e-4; 9 ns in 164 s with KLU at reltol 1e-3 |

The block testbenches (`stage`, `rx_unit`, `strobe_unit`, `saff_unit`) carry no row, so `signoff run` does not run them; run them with `signoff sim signoff/jamb_tap.toml BENCH`.

## Drawn line

The line is drawn by `layout/line.py` (gdstk) as one unit array and written to `build/layout/line.gds` by `make layout`. A unit is one INV-NOR stage with its i and n tap wires brought up on Metal2 to the unit's outer edge, where a flip-flop's inputs will abut. The unit pitch is 7.20 um (15 sites of 0.48 um), which holds the flip-flop of the bank as a double-height cell of 15 sites. 128 units sit in two rows of 64, back to back about a shared vmon rail and n-well, the second row turned so that stage 64 hops to stage 65 across one row height at the right end. Stage 128 is the dummy, and its tap loads sit in the place of flip-flop 128. The array is 460.8 um by 13.2 um (6908 um² with the feeds).

![drawn line](doc/line_layout.png)

![the turn from stage 64 to stage 65](doc/line_layout_turn.png)

The vmon and vss spines run on Metal3 and Metal4 in parallel and are fed on Metal5 at both row ends and the centre. The clear spine is fed from the row centre only. Their widths were sized by hand for the 16.2 mA peak that the line draws from vmon when clear falls (power testbench, typical): 5.5 mV on vmon, 5.0 mV on vss and 7.5 mV along the clear spine. Every stage carries a 5.05/0.75 um NMOS capacitor on vmon under its vss spine, which the schematic holds too. The pictures are made by `make layout-plot`.

`signoff run signoff/line.toml` checks the line alone: zero errors in the kit's KLayout DRC deck (antenna and density rules not run), an LVS match of 898 devices and 258 ports, and the stage-delay testbench `line_delay` on the capacitance-only extraction, with the flip-flop bank of `ip/saff_bank.spice` on every tap and rx driving it.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| clk_in | input | vdd | 125 MHz clock, 50% duty |
| rst_n | input | vdd | asynchronous reset of the logic, active low |
| target[6:0] | input | vdd | static target code |
| code[6:0] | output | vdd | registered code, 0 to 127, saturating |
| up, down | output | vdd | up while code < target, down while code > target, neither for hold |
| vmon | supply | 0.80 to 1.20 V | monitored rail, feeds the line only |
| vdd | supply | 1.08 to 1.32 V | core rail, feeds rx, strobe, saff_bank and the logic |
| vss | ground | | common |

## Blocks

| Block | File | Rail | Design |
|---|---|---|---|
| rx | `ip/rx.spice` | vdd | CMOS inverter receiver and buffers. clear falls soon after the rising edge and returns through a kit rppd resistor discharging a MIM capacitor, about 1.5 ns after the strobe leaves; launch is the complement of clear |
| line | `ip/line.spice`, `layout/line.py` | vmon | 128 stages of an inverter (2.0 um NMOS) and a NOR2 whose clear PMOS (6 um) sits at the rail end above the data PMOS (3 um), each with a MOS capacitor on vmon; stage 128 is a dummy with the same load. Drawn as two rows of 64 units |
| strobe | `ip/strobe.spice` | vdd | a root driver, 2 row drivers, 16 group drivers and 128 leaf drivers, each on a balanced binary wire tree, skewed toward the rising leaf edge |
| saff_bank | `ip/saff_bank.spice` | vdd | 127 StrongARM sense amplifiers with 0.5 um NMOS inputs, buffered into an SR latch with a keeper that holds q through precharge |
| logic | `rtl/jamb_tap_logic.sv` | vdd | majority-of-three filter, one-hot edge, seven 64-input OR trees, compare with the target, one register stage on the rising edge |

`ip/jamb_tap_core.spice` wires the four analog blocks. Device sizes and their reasons are given beside the devices.

## Use

Two commands do all set-up and work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make staircase` | the main job: installs the Python packages, builds the logic for ngspice's d_cosim and runs the whole circuit at typical through the nine-cycle staircase of the rail, printing the code of every cycle |
| `make check` | installs the Python packages of `requirements.txt`, builds everything (the drawn line too), runs the tests and `signoff run` on every configuration in `signoff/` side by side, and prints `signoff/pending` |

`.ci/run` installs what CI needs (apt and pip) and calls `make check`.

The project needs ngspice 45 with d_cosim and Icarus's `ivlng`, Icarus Verilog, Yosys with `read_slang`, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, gdstk, Matplotlib and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While any row stands in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Other targets: `make flow` takes the logic through the OpenROAD flow into `build/flow` (part of `make check`), `make model` runs the model testbench at one corner (`MODEL_CORNER=slow`), `make logic-bench` and `make logic-reset` run the logic's testbenches in Icarus, `make plots` draws the datasheet's plots from the last `signoff run`, `make ramp` runs the continuous ramp and `make duty-cycle` the duty-cycle runs of the datasheet, `make layout` draws the line into `build/layout/line.gds`, `make layout-plot` draws its pictures, `make sta` times the bare Yosys netlist, `make stage-table` prints the stage delay against vmon, `make crossings` runs the block testbenches at the crossings of the specification's ranges (about 55 minutes on eight cores), `make droop-phases` runs the staircase at the slow corner with the droop at three phases of the cycle, and `make gap-crossings` runs it with vmon 1.20 V over a 1.08 V core rail. These runs are outside CI.

## Status

| View | State |
|---|---|
| schematic | all four analog blocks, on sg13_lv transistors |
| simulation | every binding row that has a testbench, at typical, slow and fast, with the line extracted |
| logic | RTL in the staircase through d_cosim; self-checking testbench and reset test in Icarus; routed by the stock OpenROAD flow, whose netlist the power testbench simulates as kit cells |
| model | `model/`, fitted at each corner by the model testbench and compared with the whole core |
| layout | the line, drawn by script; rx, the strobe tree and the flip-flop bank not drawn |
| DRC, LVS, extraction | the line: zero DRC errors, LVS match, capacitance-only extraction in every testbench |

Open items, with their reasons, are listed in `signoff/pending`. Design failures met on the way are in `doc/failures.rst` and the review of the plan in `doc/design_review.rst`.
