# jamb-tap

jamb-tap is a critical-path replica monitor for the adaptive supply loop of a processor on IHP SG13G2. On every cycle of a 125 MHz clock it returns a fresh 7-bit code for the speed of the processor's scalable rail (vmon, 0.80 to 1.20 V), and an up, hold or down flag against a static target code, so a regulator sees a droop within two cycles.

The rising clock edge launches an edge into a line of 128 INV-NOR stages powered from vmon. The falling edge fires 127 StrongARM flip-flops on the core rail, each comparing a stage's NOR node n[k] with its inverter node i[k], so the bank holds a thermometer code of how far the edge travelled in the high phase. While the clock is low the NOR inputs hold every stage cleared, so every cycle starts from the same state. Logic on the core rail removes bubbles, encodes the code and compares it with the target. The code is untrimmed: it rises with vmon, falls on a slow die and counts the receiver's duty-cycle distortion.

```
            +---------+ launch  +------------------------------+ i1..i127, n1..n127 +-----------+ q1..q127 +-------+
 clk_in --->|   rx    |-------->| line: 128 INV-NOR stages     |------------------->| saff_bank |--------->| logic |--> code[6:0]
 (vdd)      | (vdd)   |-------->| (vmon), clear on NOR inputs  |                    | (vdd)     |          | (vdd) |--> up, down
            |         | clear   +------------------------------+                    +-----------+          +-------+
            |         |-- strobe_root -->[ strobe: tree of 147 drivers, 128 leaves ]--strobe1..128-->^  clk_logic -->^   target[6:0]
            +---------+-- clk_logic -------------------------------------------------------------------------------^
```

The line, the strobe tree and the flip-flop bank form the core, drawn as one array in the line's coordinate frame. All three are DRC-clean and LVS-matched, the merged core is DRC-clean, the kit's antenna deck finds nothing on any of them, and every testbench simulates their capacitance-only extractions. rx stays a schematic.

![drawn core: the line in the middle, the bank's cells on both sides of it and the strobe tree's band outside them](doc/core_layout.png)

![the first columns of row 1 and row 2 at the left end](doc/core_layout_columns.png)

The core is 467.4 um by 47.15 um (22038 um², `make core-plot`), of which the line takes 460.8 um by 13.2 um, each row of flip-flop cells 9.12 um and each band of the strobe tree 7.80 um. Each flip-flop cell is 7.2 um wide, one line stage's pitch, and holds its output latch's PMOS in a band beyond the vdd rail.

## Results

The rows of `signoff/jamb_tap.toml` are judged on the whole circuit with the capacitance-only extractions of the drawn line, strobe tree and flip-flop bank in place of their schematics. rx is a schematic, and the logic is its RTL in the whole-circuit testbenches and its routed netlist in the power and late-tap testbenches. The figures come from the clean-clone CI run of 2026-12-24 on commit e0d475b (`.ci/run`), beside those of the clean-clone CI run of 2026-12-24 on commit 0222bf4, with the line and the tree extracted and the bank a schematic of 0.5 um inputs. The reference manual is `doc/datasheet.rst`.

| Row | Limit | Whole core extracted: typical | slow | fast | Line and tree extracted: typical | slow | fast | Testbench |
|---|---|---|---|---|---|---|---|---|
| staircase_monotonic (reversed pairs) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | staircase |
| step_width (widest step, 0.85 to 1.20 V) | 30 mV max | 7.805 mV | 8.909 mV | 7.125 mV | 7.667 mV | 8.527 mV | 6.762 mV | transfer |
| slow_separation at 1.00 V, 27 C | 4 LSB min | 13 LSB | | | 14 LSB | | | separation |
| fast_separation at 1.00 V, 27 C | 4 LSB min | 17 LSB | | | 18 LSB | | | separation |
| droop_latency (rising edges) | 2 max | 1 | 1 | 1 | 1 | 1 | 1 | staircase |
| mismatch_span, 20 seeds at 1.00 V | 3 LSB max | 1 LSB | | | 1 LSB | | | mismatch |
| power, both rails with the routed logic | 3 mW max | 1.712 mW | | | 1.502 mW | | | power |
| model_agreement (model against whole-core cycles at the five staircase levels) | 2 LSB max | 1 LSB | 0 LSB | 0 LSB | 0 LSB | 1 LSB | 1 LSB | model |
| midscale_typical (code at 1.00 V) | 48 to 80 | 56 | | | 59 | | | staircase |
| flag_every_corner (wrong flags) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | staircase |
| logic_bench (failed checks) | 0 | 0 | | | 0 | | | logic_bench |
| logic_reset (unknown outputs) | 0 | 0 | | | 0 | | | logic_reset |
| logic_setup_slack, slow and fast Liberty, 5% derate | 0 ns min | 0.083 ns | | | 0.083 ns | | | logic_flow |
| logic_hold_slack, slow and fast Liberty, 5% derate | 0 ns min | 0.162 ns | | | 0.162 ns | | | logic_flow |
| logic_route (detailed-route violations) | 0 | 0 | | | 0 | | | logic_flow |
| fine_step_model (stretch, widest step below 1.00 V, model) | 10 mV max | 8.106 mV | | | 7.714 mV | | | model |
| dead_rail (cycles at vmon 0 V after reset not reading 0 with up) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | staircase |
| late_tap_codes (codes more than 1 LSB from both end states, slow and fast Liberty) | 0 | 0 | | | 0 | | | late_tap |
| late_tap_flags (reads whose flags disagree with the code and the held target) | 0 | 0 | | | 0 | | | late_tap |
| stage_uniformity (`signoff/line.toml`, widest stage above the mean) | 10% max | 2.059% | 1.291% | 1.085% | 1.147% | 1.497% | 2.059% | line_delay |
| leaf_skew (`signoff/strobe.toml`, extracted tree on the extracted bank) | 10 ps max | 0.999 ps | 1.557 ps | 0.649 ps | 0.921 ps | 1.380 ps | 0.610 ps | leaf_skew |
| bank_decision (`signoff/saff_bank.toml`, strobe to q rising for a passed tap at 0.80 V and falling for a reversed one, heaviest routed q load) | 300 ps max | 282.8 ps | 451.2 ps | 207.5 ps | 192 ps | 311 ps | 133 ps | bank_decision |

The bank's row is open (`signoff/pending`). Its line-and-tree figures are the schematic bank's of 2026-12-23, outside CI, timing q's rise only with one inv_4 on q. Every other row is met at every corner it names, and `signoff/jamb_tap.toml`, `signoff/line.toml` and `signoff/strobe.toml` end `SIGNOFF PASS`.

Between the two runs the flip-flop's input pair went from 0.5 to 0.8 um, its tail from 2 to 3 um and its set and reset PMOS from 0.5 to 1.0 um (`doc/failures.rst`), and the bank was drawn. Each tap carries about 0.3 fF more gate and 0.35 fF of the bank's wiring, so the line runs at 72.5 ps a stage at 1.00 V typical and the codes drop by 1 to 6 LSB. Power rose by 0.21 mW, most of it on the core rail in the wider flip-flops and the bank's wiring. The launch testbenches load each tap with the flip-flop devices that touch it and the capacitors that the flip-flop's extraction puts on its taps, which gives the whole extracted bank's stage delay within 0.017% on the mean and 0.314% on the widest stage (`make tap-load-check`, typical, 2026-12-24).

Codes of the staircase, one cycle each, registered by the logic in d_cosim and read 3.0 ns after each rising edge of clk_in (same CI run). The two cycles with vmon at 0 V after reset read 0 with up asserted at every corner.

| Rail (V) | 0 | 0 | 0.80 | 0.85 | 0.95 | 1.05 | 1.20 | 1.05 | 1.05, droop | 1.00 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0 | 0 | 29 | 36 | 49 | 63 | 85 | 63 | 56 | 56 | 56 |
| slow | 0 | 0 | 18 | 23 | 35 | 48 | 69 | 48 | 42 | 42 | 42 |
| fast | 0 | 0 | 47 | 54 | 69 | 84 | 108 | 84 | 77 | 76 | 76 |

Seven planted faults are caught in the same run. Flip-flop inputs wired crossed in the schematic and the drawing alike (`tests/faults/saff_inputs_crossed.patch`) and the strobe root's second inverter gated from the wrong phase (`tests/faults/strobe_root_phase.patch`) fail `make fault-core-code`, one whole-core cycle at typical and 1.00 V whose code must lie in midscale_typical's band of 48 to 80: they read 127 and 0, where the design reads 56. A majority term dropped from the bubble filter (`tests/faults/logic_majority_term_dropped.patch`) fails logic_bench. The binary encoder (`tests/faults/logic_binary_encoder.patch`) and a Gray code formed from it as bin ^ (bin >> 1) (`tests/faults/logic_gray_from_binary.patch`) fail late_tap_codes while both pass logic_bench. A via left out of the line's unit (`tests/faults/line_i_via_missing.patch`) fails the line's LVS in `signoff/line.toml`, and a via left out between the q pull-down and q in the flip-flop (`tests/faults/saff_drive_n_via_missing.patch`) fails the bank's LVS in `signoff/saff_bank.toml`.

The SDC takes q 4.9 ns after clk_logic with a 0.25 ns edge. At slow and vmon 0.80 V the latest strobe leaf rises 4.399 ns after clk_logic (model testbench, whole-core cycle, run of 2026-12-24 outside CI) and the bank turns q within 451 ps of it into the heaviest q load of the routed logic, so q is valid 4.850 ns after clk_logic.

### A late boundary tap

At the slow corner and vmon 0.80 V the boundary tap's flip-flop can decide long after its strobe leaf. `make boundary-sweep` (outside CI, run of 2026-12-23) swept the launch in 1 ps steps across tap 18 and found the flip-flop deciding up to 1882 ps after its leaf, with q settled 1.988 ns before the next register edge, and a hand run of one step decided 2171 ps after its leaf, q settled 1.474 ns before the edge, about 6.5 ns after the rising edge of clk_in. Both were run on the flip-flop's schematic with 0.5 um inputs, and the sweep has not been run on the drawn flip-flop. The late-tap testbench (`late_tap`, in CI) simulates the routed logic in Icarus with the flow's delays at the slow and fast Liberty. For every k from 1 to 127 and both directions, with taps 1 to k-1 passed, q[k] flips at times from 4.70 to 9.00 ns after the rising edge of clk_logic in 20 ps steps, which covers that settle time and runs past the next register edge, and taps k and k+1 are swept together the same way. In the same CI run it read 437184 codes without a wrong one: a single late tap registered k-1 or k, two adjacent late taps a code at most 1 LSB from both end states, and up and down always agreed with the code read. OpenSTA gives 1.417 ns from clk_logic to the code and 2.294 ns to the flags at the slow Liberty with 5% derate, and the testbench saw the last change 1.337 and 2.172 ns after the edge. Its CPU time is 22 s.

### CPU time

The clean-clone CI run on commit e0d475b took 24.1 min of wall time and 137.5 CPU-minutes (user and system, children included, as `.ci/run` prints them) on this machine's eight cores, within the 150 CPU-minutes that CI allows. A last clean-clone run, on commit 2496e58, which only moves a copied cycle into a shared function and reads the tap capacitors once a netlist, gave the same row figures in 21.2 min and 116.4 CPU-minutes on an otherwise idle machine, and `make staircase` on a fresh clone of it read the same codes in 16.5 min. `make check` runs `signoff/jamb_tap.toml` with six of the eight cores (`-j`) beside the other configurations, which follow one another on the other two. Each command testbench prints the CPU time of its own simulations (`ngspice_cpu_min`, for late_tap `cpu_s`); the plain decks print none, and the table gives their wall time in the same run.

| Testbench | Typical | Slow | Fast |
|---|---|---|---|
| model | 9.38 min | 8.60 min | 10.47 min |
| transfer | 6.70 min | 6.47 min | 6.77 min |
| mismatch | 9.84 min | | |
| separation | 4.44 min | | |
| late_tap (both Liberty corners in one run) | 0.39 min | | |
| staircase (deck, wall) | 17.8 min | 17.6 min | 18.5 min |
| power (deck, wall) | 6.4 min | | |

With the bank extracted the whole-circuit simulations cost about 70% more for the bank's share of the core: its extraction holds 3598 devices against the schematic's 3072, because the q driver and the tail are drawn as separate fingers, and 11364 capacitors. Halving the capacitors by dropping those under 0.05 fF saved nothing, and sixteen simulations on the eight cores took the same CPU time each as eight, so sharing the cores saves wall time only. The first clean-clone run with the drawn bank, on commit 2e42763, took 162.3 CPU-minutes and a second, on 10a85e8, 155.8. These cuts brought it under 150: the model testbench's short launches at the temperature ends and with mismatch run only in `make model-extras`, for the datasheet; the leaf-skew testbench takes 10 ps steps, which read the skew 0.13 ps wider at slow in 40% less time; the aperture bisection takes 9 halvings (3 ps); the launches of the transfer and model testbenches stop 1 ns sooner and their whole-core cycles 0.3 ns sooner, with the same codes and step widths within 0.004 mV; and the two planted analog faults are caught by one whole-core cycle (`make fault-core-code`) instead of the separation testbench's three.

Earlier cuts still stand. With an XSPICE device in the deck ngspice lowers its truncation-error tolerance from 7 to 1, which had cost the staircase half its time; `xtrtol=7` keeps the other decks' setting. Launches load each tap with only the flip-flop devices that touch it (`benches/tap_load.spice`) and the capacitors of the flip-flop's extraction on its taps, which gives the whole extracted bank's stage delay within 0.017% on the mean and 0.314% on the widest stage (`make tap-load-check`, typical, 2026-12-24). The power testbench simulates one cycle after reset instead of two, the logic_flow testbench reads the build's own flow run instead of routing the logic a second time, and the leaf-skew testbench measures a second strobe 3.5 ns after the first. A launch edge 1 ns after power-up was tried and reverted (`doc/failures.rst`).

## Open items

`signoff/pending` lists what is not met, each with its figure:

| Item | State |
|---|---|
| saff_bank:spec:bank_decision | the bank's own row, q turned within 300 ps of the strobe at vmon 0.80 V with the heaviest routed q load, reads 451.2 ps at slow on the extracted bank (met at typical and fast), with three recorded attempts |
| crossing_saff_static_boundary | the flip-flop's static boundary case, inputs 10 mV apart, fails at 20 of the 21 crossings because the flip-flop's systematic offset exceeds 10 mV, with three recorded attempts |

Run records outside CI (crossings of the specification's ranges, stage-delay tables, droop phases) are in `doc/runs.md`.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| clk_in | input | vdd | 125 MHz clock, 50% duty |
| rst_n | input | vdd | asynchronous reset of the logic, active low |
| target[6:0] | input | vdd | static target code |
| code[6:0] | output | vdd | code, 0 to 127, saturating, decoded from a Gray register and settled 1.5 ns after the rising edge of clk_logic |
| up, down | output | vdd | up while code < target, down while code > target, neither for hold, against the target registered on the same edge; settled 2.5 ns after the rising edge of clk_logic |
| vmon | supply | 0.80 to 1.20 V | monitored rail, feeds the line only |
| vdd | supply | 1.08 to 1.32 V | core rail, feeds rx, strobe, saff_bank and the logic |
| vss | ground | | common |

## Blocks

| Block | File | Rail | Design |
|---|---|---|---|
| rx | `ip/rx.spice` | vdd | CMOS inverter receiver and buffers. clear falls soon after the rising edge and returns through a kit rppd resistor discharging a MIM capacitor, about 1.5 ns after the strobe leaves; launch is the complement of clear |
| line | `ip/line.spice`, `layout/line.py` | vmon | 128 stages of an inverter (2.0 um NMOS) and a NOR2 whose clear PMOS (6 um) sits at the rail end above the data PMOS (3 um), each with a MOS capacitor on vmon; stage 128 is a dummy with the same load. Drawn as two rows of 64 units |
| strobe | `ip/strobe.spice`, `layout/strobe.py` | vdd | a trunk driver, 2 row drivers, 16 group drivers and 128 leaf drivers, each on a binary wire tree split at every branch's midpoint, skewed toward the rising leaf edge. Drawn over the bank on Metal3 and Metal4, with the drivers in a band beyond each row of flip-flops |
| saff_bank | `ip/saff.spice`, `ip/saff_bank.spice`, `layout/saff_bank.py` | vdd | 127 StrongARM sense amplifiers with 0.8 um NMOS inputs and a dummy for leaf 128, buffered into an SR latch with a keeper that holds q through precharge. A long NMOS bleeds the reset side while the strobe is high, so inputs with no difference read not passed. Drawn as two rows of 64 cells of 7.2 by 9.12 um |
| logic | `rtl/jamb_tap_logic.sv` | vdd | majority-of-three filter, thermometer-to-Gray encoder in which every tap feeds one Gray bit, Gray and target registers on the rising edge, Gray-to-binary decode and compare after the register |

`ip/jamb_tap_core.spice` wires the four analog blocks. Device sizes and their reasons are given beside the devices.

## Use

Two commands do all set-up and work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make staircase` | the main job: installs the Python packages, builds the logic for ngspice's d_cosim, draws the line, the strobe tree and the flip-flop bank whose extractions it simulates, and runs the whole circuit at typical through the nine-cycle staircase of the rail, printing the code of every cycle |
| `make check` | installs the Python packages of `requirements.txt`, builds everything (the drawn blocks too), runs the tests, the kit's antenna deck on the three drawn blocks (`make antenna`) and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what CI needs (apt and pip) and calls `make check`. On a fresh clone of commit 10a85e8 with an empty HOME, `make staircase` drew the three blocks and read the codes of the results table at typical in 15.7 CPU-minutes, and a test (`tests/test_readme_commands.py`) checks that the dry run of each command in the table above builds every file under `build/` that the configurations it runs read.

The project needs ngspice 45 with d_cosim and Icarus's `ivlng`, Icarus Verilog, Yosys with `read_slang`, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, gdstk, Matplotlib and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While any row stands in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Other targets: `make flow` takes the logic through the OpenROAD flow into `build/flow` (part of `make check`), `make model` runs the model testbench at one corner (`MODEL_CORNER=slow`), `make model-extras` runs it at typical with its short launches at -20 and 105 C and with four mismatch seeds for the datasheet, `make logic-bench` and `make logic-reset` run the logic's testbenches in Icarus, `make plots` draws the datasheet's plots from the last `signoff run`, `make ramp` runs the continuous ramp and `make duty-cycle` the duty-cycle runs of the datasheet, `make layout` draws the line, the strobe tree, the bank and its single flip-flop into `build/layout/`, `make antenna` runs the kit's antenna deck on the line, the tree and the bank, one thread each, and fails on any item or on a deck or report that can't be read, `make layout-plot` and `make core-plot` draw the pictures, `make sta` times the bare Yosys netlist, `make stage-table` prints the stage delay against vmon, `make crossings` runs the block testbenches at the crossings of the specification's ranges (about 60 minutes with three jobs, `CROSSING_JOBS`) and `python3 doc/crossings_table.py` prints its table, `make droop-phases` runs the staircase at the slow corner with the droop at three phases of the cycle, `make gap-crossings` runs it with vmon 1.20 V over a 1.08 V core rail, `make boundary-sweep` sweeps the boundary tap's launch at slow and 0.80 V, and `make tap-load-check` compares the launches' tap loads with the whole idle bank. These runs are outside CI. `make late-tap` runs sign-off's late-tap testbench on its own, or on another flow folder with `LATE_TAP_FLOW=`.

## Status

| View | State |
|---|---|
| schematic | all four analog blocks, on sg13_lv transistors |
| simulation | every binding row that has a testbench, at typical, slow and fast, with the line, the strobe tree and the bank extracted |
| logic | RTL in the staircase through d_cosim; self-checking testbench and reset test in Icarus; routed by the stock OpenROAD flow, whose netlist the power testbench simulates as kit cells and the late-tap testbench simulates in Icarus with the flow's delays |
| model | `model/`, fitted at each corner by the model testbench and compared with the whole core |
| layout | the line, the strobe tree and the flip-flop bank, drawn by script; rx not drawn |
| DRC, LVS, extraction | the line, the strobe tree, the bank and its single flip-flop: zero DRC errors, LVS match, capacitance-only extraction in every testbench. The merged core: zero DRC errors in the kit's deck without its density rules, which belong to the chip's fill. Antenna: zero items on the three blocks |

Open items, with their reasons, are listed in `signoff/pending`. Design failures met on the way are in `doc/failures.rst` and the review of the plan in `doc/design_review.rst`.
