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

The rows of `signoff/jamb_tap.toml` are judged on the whole circuit with the capacitance-only extractions of the drawn line, strobe tree and flip-flop bank in place of their schematics. rx is a schematic, and the logic is its RTL in the whole-circuit testbenches and its routed netlist in the power and late-tap testbenches. The figures come from the clean-clone CI run of 2026-12-24 on commit 8abeeb1 (`.ci/run`). The reference manual is `doc/datasheet.rst`.

The model testbench runs its launches and whole-core cycles with trapezoidal steps of at most 5 ps. Run again with steps of at most 2.5 ps, fourteen of its fifteen whole-core cycles (five staircase levels, three corners) read the same code and one reads 1 LSB more, 66 against 65 at 1.05 V typical (`make model-halving`, run of 2026-12-24 on the code of commit 8abeeb1, `doc/runs.md`), so model_agreement and model_converged compare the model with transistor codes whose step error is at most 1 LSB. The staircase, transfer, separation and mismatch testbenches run in CI with Gear steps of at most 20 ps, because CI can't afford the converged setting for all of them (section CPU time). That setting reads every stage about 4% slow at the top of the range, so their codes read up to 3 LSB low there; their rows judge step widths, differences of codes, spans, order and flags, and every one of them also holds on the converged setting (`make converged-runs`, run of 2026-12-24 on the code of commit 8abeeb1, outside CI), whose figures are in the last column.

| Row | Limit | Typical | Slow | Fast | Converged setting: typical, slow, fast | Testbench |
|---|---|---|---|---|---|---|
| staircase_monotonic (reversed pairs) | 0 | 0 | 0 | 0 | 0, 0, 0 | staircase |
| step_width (widest step, 0.85 to 1.20 V) | 30 mV max | 7.805 mV | 8.909 mV | 7.125 mV | 7.491, 8.724, 6.835 mV | transfer |
| slow_separation at 1.00 V, 27 C | 4 LSB min | 13 LSB | | | 14 LSB | separation |
| fast_separation at 1.00 V, 27 C | 4 LSB min | 17 LSB | | | 19 LSB | separation |
| droop_latency (rising edges) | 2 max | 1 | 1 | 1 | 1, 1, 1 | staircase |
| mismatch_span, 20 seeds at 1.00 V | 3 LSB max | 1 LSB | | | 1 LSB | mismatch |
| power, both rails with the routed logic | 3 mW max | 1.712 mW | | | | power |
| model_agreement (model against whole-core cycles at the five staircase levels) | 2 LSB max | 0 LSB | 1 LSB | 0 LSB | the same run | model |
| model_converged (the same, naming the cycles' step) | 2 LSB max | 0 LSB | 1 LSB | 0 LSB | the same run | model |
| midscale_typical (code at 1.00 V) | 48 to 80 | 56 | | | 58 | staircase |
| flag_every_corner (wrong flags) | 0 | 0 | 0 | 0 | 0, 0, 0 | staircase |
| logic_bench (failed checks) | 0 | 0 | | | | logic_bench |
| logic_reset (unknown outputs) | 0 | 0 | | | | logic_reset |
| logic_setup_slack, slow and fast Liberty, 5% derate | 0 ns min | 0.083 ns | | | | logic_flow |
| logic_hold_slack, slow and fast Liberty, 5% derate | 0 ns min | 0.162 ns | | | | logic_flow |
| logic_route (detailed-route violations) | 0 | 0 | | | | logic_flow |
| fine_step_model (stretch, widest step below 1.00 V, model) | 10 mV max | 7.616 mV | | | the same run | model |
| dead_rail (cycles at vmon 0 V after reset not reading 0 with up) | 0 | 0 | 0 | 0 | 0, 0, 0 | staircase |
| late_tap_codes (codes more than 1 LSB from both end states, slow and fast Liberty) | 0 | 0 | | | | late_tap |
| late_tap_flags (reads whose flags disagree with the code and the held target) | 0 | 0 | | | | late_tap |
| stage_uniformity (`signoff/line.toml`, widest stage above the mean) | 10% max | 2.059% | 1.291% | 1.085% | | line_delay |
| leaf_skew (`signoff/strobe.toml`, extracted tree on the extracted bank) | 10 ps max | 0.999 ps | 1.557 ps | 0.649 ps | | leaf_skew |
| bank_decision (`signoff/saff_bank.toml`, strobe to q rising for a passed tap at 0.80 V and falling for a reversed one, heaviest routed q load) | 300 ps max | 282.8 ps | 451.2 ps | 207.5 ps | | bank_decision |

The bank's row is open (`signoff/pending`). Every other row is met at every corner it names, and `signoff/jamb_tap.toml`, `signoff/line.toml` and `signoff/strobe.toml` end `SIGNOFF PASS`. stage_uniformity, leaf_skew and bank_decision come from decks of their own on Gear steps of at most 20, 10 and 20 ps.

In the model testbench's converged launches the line runs at 69.78 ps a stage at 1.00 V typical, 94.43 ps at slow and 50.77 ps at fast (72.46 ps at typical on Gear steps of 20 ps). The launch testbenches load each tap with the flip-flop devices that touch it and the capacitors that the flip-flop's extraction puts on its taps, which gives the whole extracted bank's stage delay within 0.017% on the mean and 0.314% on the widest stage (`make tap-load-check`, typical, 2026-12-24).

Codes of the staircase, one cycle each, registered by the logic in d_cosim and read 3.0 ns after each rising edge of clk_in, on the converged setting (`make converged-runs`, run of 2026-12-24 on the code of commit 8abeeb1). Against it the model differs by at most 1 LSB (89 against 88 at 1.20 V typical). The two cycles with vmon at 0 V after reset read 0 with up asserted at every corner.

| Rail (V) | 0 | 0 | 0.80 | 0.85 | 0.95 | 1.05 | 1.20 | 1.05 | 1.05, droop | 1.00 | 1.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0 | 0 | 30 | 36 | 51 | 65 | 88 | 65 | 58 | 58 | 58 |
| slow | 0 | 0 | 18 | 24 | 36 | 50 | 72 | 50 | 43 | 43 | 43 |
| fast | 0 | 0 | 48 | 56 | 71 | 87 | 111 | 87 | 80 | 79 | 79 |

CI's staircase, on Gear steps of at most 20 ps, registers 29 36 49 63 85 63 56 56 56 at typical, 18 23 35 48 69 48 42 42 42 at slow and 47 54 69 84 108 84 77 76 76 at fast, up to 3 LSB below these, with the same order, droop latency and flags.

Seven planted faults are caught in the same CI run. Flip-flop inputs wired crossed in the schematic and the drawing alike (`tests/faults/saff_inputs_crossed.patch`) and the strobe root's second inverter gated from the wrong phase (`tests/faults/strobe_root_phase.patch`) fail `make fault-core-code`, one whole-core cycle at typical and 1.00 V (Gear, 20 ps) whose code must lie in midscale_typical's band of 48 to 80: they read 127 and 0, where the design reads 56. A majority term dropped from the bubble filter (`tests/faults/logic_majority_term_dropped.patch`) fails logic_bench. The binary encoder (`tests/faults/logic_binary_encoder.patch`) and a Gray code formed from it as bin ^ (bin >> 1) (`tests/faults/logic_gray_from_binary.patch`) fail late_tap_codes while both pass logic_bench. A via left out of the line's unit (`tests/faults/line_i_via_missing.patch`) fails the line's LVS in `signoff/line.toml`, and a via left out between the q pull-down and q in the flip-flop (`tests/faults/saff_drive_n_via_missing.patch`) fails the bank's LVS in `signoff/saff_bank.toml`.

The SDC takes q 4.9 ns after clk_logic with a 0.25 ns edge. At slow and vmon 0.80 V the latest strobe leaf rises 4.3945 ns after clk_logic (model testbench, converged whole-core cycle, same CI run) and the bank turns q within 451 ps of it into the heaviest q load of the routed logic, so q is valid 4.846 ns after clk_logic.

### A late boundary tap

At the slow corner and vmon 0.80 V the boundary tap's flip-flop can decide long after its strobe leaf. `make boundary-sweep` (outside CI, run of 2026-12-23) swept the launch in 1 ps steps across tap 18 and found the flip-flop deciding up to 1882 ps after its leaf, with q settled 1.988 ns before the next register edge, and a hand run of one step decided 2171 ps after its leaf, q settled 1.474 ns before the edge, about 6.5 ns after the rising edge of clk_in. Both were run on the flip-flop's schematic with 0.5 um inputs, and the sweep has not been run on the drawn flip-flop. The late-tap testbench (`late_tap`, in CI) simulates the routed logic in Icarus with the flow's delays at the slow and fast Liberty. For every k from 1 to 127 and both directions, with taps 1 to k-1 passed, q[k] flips at times from 4.70 to 9.00 ns after the rising edge of clk_logic in 20 ps steps, which covers that settle time and runs past the next register edge, and taps k and k+1 are swept together the same way. In the same CI run it read 437184 codes without a wrong one: a single late tap registered k-1 or k, two adjacent late taps a code at most 1 LSB from both end states, and up and down always agreed with the code read. OpenSTA gives 1.417 ns from clk_logic to the code and 2.294 ns to the flags at the slow Liberty with 5% derate, and the testbench saw the last change 1.337 and 2.172 ns after the edge. Its CPU time is 22 s.

### CPU time

The clean-clone CI run on commit 206bcb6, on an otherwise idle machine, took 1738 s of wall time and 182.7 CPU-minutes (user and system, children included, as `.ci/run` prints them) on this machine's eight cores, against the 150 CPU-minutes that CI allows, so the budget is not met (`ci_cpu_budget` in `signoff/pending`). Its figures equal those of the run on commit 8abeeb1 that the results table names, which took 196.4 CPU-minutes while three staircases of `make converged-runs` shared the machine. The same machine took 1541 s and 146.9 CPU-minutes for the parent commit 6479973 the day before (the same code measured 116.4 CPU-minutes in an earlier run), so the converged model testbench adds about 40 CPU-minutes. On a machine with two cores the run would need at least 91 minutes of wall time, inside CI's 120-minute stop with little margin. `make check` runs `signoff/jamb_tap.toml` with six of the eight cores (`-j`) beside the other configurations, which follow one another on the other two. Each command testbench prints the CPU time of its own simulations (`ngspice_cpu_min`, for late_tap `cpu_s`); the plain decks print none, and the table gives their wall time in the run on 206bcb6.

| Testbench | Typical | Slow | Fast |
|---|---|---|---|
| model (converged) | 23.86 min | 23.80 min | 23.84 min |
| transfer | 6.56 min | 6.39 min | 6.79 min |
| mismatch | 9.36 min | | |
| separation | 4.31 min | | |
| late_tap (both Liberty corners in one run) | 0.38 min | | |
| staircase (deck, wall) | 20.0 min | 20.1 min | 21.4 min |
| power (deck, wall) | 6.5 min | | |

The converged setting costs about 2.4 times Gear's for a whole-core cycle and 2.5 times for a launch. Each iteration evaluates about 5800 PSP transistors, which take nine tenths of a run, so the time follows the number of steps, and the cheaper settings that were tried (`doc/failures.rst`) read different codes. On the converged setting the staircase, transfer, separation and mismatch testbenches took 50.9 (transfer), 10.9 (separation), 22.9 (mismatch) and about 135 (staircase, three corners of about 45) CPU-minutes in `make converged-runs`, about 160 more than on Gear, which would put CI above 350; CI therefore runs only the model testbench converged. Its aperture runs take trapezoidal steps of 5 ps instead of Gear steps of 2 ps, which bisect the same aperture in 40% less time, and so do the transfer testbench's.

With the bank extracted the whole-circuit simulations cost about 70% more for the bank's share of the core: its extraction holds 3598 devices against the schematic's 3072, because the q driver and the tail are drawn as separate fingers, and 11364 capacitors. Halving the capacitors by dropping those under 0.05 fF saved nothing, and sixteen simulations on the eight cores took the same CPU time each as eight, so sharing the cores saves wall time only. Earlier cuts still stand: the model testbench's short launches at the temperature ends and with mismatch run only in `make model-extras`; the leaf-skew testbench takes 10 ps steps; the aperture bisection takes 9 halvings (3 ps); the two planted analog faults are caught by one whole-core cycle (`make fault-core-code`); `xtrtol=7` keeps the truncation-error tolerance of decks with an XSPICE device at the other decks' value; launches load each tap with only the flip-flop devices that touch it and the capacitors of the flip-flop's extraction on its taps, which gives the whole extracted bank's stage delay within 0.017% on the mean and 0.314% on the widest stage (`make tap-load-check`, typical, 2026-12-24); the power testbench simulates one cycle after reset; the logic_flow testbench reads the build's own flow run; and the leaf-skew testbench measures a second strobe 3.5 ns after the first. A launch edge 1 ns after power-up, and an operating point in place of the power-up, were tried and dropped (`doc/failures.rst`).

## Open items

`signoff/pending` lists what is not met, each with its figure:

| Item | State |
|---|---|
| saff_bank:spec:bank_decision | the bank's own row, q turned within 300 ps of the strobe at vmon 0.80 V with the heaviest routed q load, reads 451.2 ps at slow on the extracted bank (met at typical and fast), with three recorded attempts |
| ci_cpu_budget | the clean-clone CI run took 182.7 CPU-minutes against 150 on this machine, after the model testbench moved to the converged setting (section CPU time) |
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

Other targets: `make flow` takes the logic through the OpenROAD flow into `build/flow` (part of `make check`), `make model` runs the model testbench at one corner (`MODEL_CORNER=slow`), `make model-extras` runs it at typical with its short launches at -20 and 105 C and with four mismatch seeds for the datasheet, `make model-halving` runs it at every corner with its five whole-core cycles again at half the step, `make converged-runs` runs the staircase, transfer, separation and mismatch testbenches on the converged solver setting for the datasheet (`signoff/extra/converged.toml`), `make logic-bench` and `make logic-reset` run the logic's testbenches in Icarus, `make plots` draws the datasheet's plots from the last `signoff run`, `make ramp` runs the continuous ramp and `make duty-cycle` the duty-cycle runs of the datasheet, `make layout` draws the line, the strobe tree, the bank and its single flip-flop into `build/layout/`, `make antenna` runs the kit's antenna deck on the line, the tree and the bank, one thread each, and fails on any item or on a deck or report that can't be read, `make layout-plot` and `make core-plot` draw the pictures, `make sta` times the bare Yosys netlist, `make stage-table` prints the stage delay against vmon, `make crossings` runs the block testbenches at the crossings of the specification's ranges (about 60 minutes with three jobs, `CROSSING_JOBS`) and `python3 doc/crossings_table.py` prints its table, `make droop-phases` runs the staircase at the slow corner with the droop at three phases of the cycle, `make gap-crossings` runs it with vmon 1.20 V over a 1.08 V core rail, `make boundary-sweep` sweeps the boundary tap's launch at slow and 0.80 V, and `make tap-load-check` compares the launches' tap loads with the whole idle bank. These runs are outside CI. `make late-tap` runs sign-off's late-tap testbench on its own, or on another flow folder with `LATE_TAP_FLOW=`.

## Status

| View | State |
|---|---|
| schematic | all four analog blocks, on sg13_lv transistors |
| simulation | every binding row that has a testbench, at typical, slow and fast, with the line, the strobe tree and the bank extracted; the model testbench on trapezoidal steps of at most 5 ps, the others in CI on Gear steps of at most 20 ps and outside CI on the converged setting too |
| logic | RTL in the staircase through d_cosim; self-checking testbench and reset test in Icarus; routed by the stock OpenROAD flow, whose netlist the power testbench simulates as kit cells and the late-tap testbench simulates in Icarus with the flow's delays |
| model | `model/`, fitted at each corner by the model testbench from converged launches and aperture runs and compared with converged whole-core cycles |
| layout | the line, the strobe tree and the flip-flop bank, drawn by script; rx not drawn |
| DRC, LVS, extraction | the line, the strobe tree, the bank and its single flip-flop: zero DRC errors, LVS match, capacitance-only extraction in every testbench. The merged core: zero DRC errors in the kit's deck without its density rules, which belong to the chip's fill. Antenna: zero items on the three blocks |

Open items, with their reasons, are listed in `signoff/pending`. Design failures met on the way are in `doc/failures.rst` and the review of the plan in `doc/design_review.rst`.
