# jamb-tap: records of runs

These are records of testbench runs that are too long for CI or that were made on an earlier state of the design, each with the run that made it. The current sign-off figures are in the README's results table and in the datasheet.

## Stage delay along the line

Stage delay along the line at vmon 1.00 V, from one long launch of rx and line with the flip-flop bank on every tap (`line_delay`; the extracted line from the clean-clone CI run of 2026-12-23 on commit b73dec7, the schematic with its estimated wire loads of 1 fF on each tap from a run of 2026-12-23 outside CI). Stage 1 is left out, because its input is rx's launch:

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

Each block testbench was run once at the crossings that the specification's ranges allow (`make crossings` with three jobs, run of 2026-12-24 on commit 2e42763, 62 minutes of wall time and 138 CPU-minutes while a CI run shared the machine for its last half). The line, the strobe tree, the flip-flop bank and the single flip-flop are their capacitance-only extractions, rx is its schematic. The targets are those of the plan: duty-cycle distortion within 30 ps, clear asserted at least 1.0 ns after the strobe leaf, the inverter nodes restored before the next launch (rx_unit's margin of tap i8 at 90% of vmon), a passed tap decided well within that gap, and no q or hold error in saff_unit, whose boundary case holds both inputs 10 mV apart about vmon/2 for 3.0 ns. The table comes from `python3 doc/crossings_table.py`.

| Crossing | Process, passives, temp, vdd, vmon | Stage (ps) | DCD (ps) | Clear after leaf (ns) | Restore margin (ns) | Strobe insertion (ps) | Passed tap decided (ps) | Boundary decided (ps) | q, hold errors |
|---|---|---|---|---|---|---|---|---|---|
| slow, low rail | ss, wcs, -20 C, 1.08 V, 0.80 V | 220.4 | 6.8 | 1.52 | 0.94 | 240 | 435 | 4014 | 2, 2 |
| fast, low rail | ff, bcs, 105 C, 1.32 V, 0.80 V | 80.7 | -0.4 | 1.57 | 1.79 | 103 | 182 | 3999 | 2, 2 |
| ss with bcs | ss, bcs, -20 C, 1.08 V, 0.80 V |  | 6.8 | 1.22 | 1.23 |  | 435 | 4014 | 2, 2 |
| ss with bcs | ss, bcs, -20 C, 1.08 V, 1.20 V |  | 6.8 | 1.25 | 1.54 |  | 344 | 4014 | 1, 1 |
| ff with wcs | ff, wcs, 105 C, 1.32 V, 0.80 V |  | -0.4 | 2.11 | 1.24 |  | 182 | 3999 | 2, 2 |
| ff with wcs | ff, wcs, 105 C, 1.32 V, 1.20 V |  | -0.4 | 2.12 | 1.31 |  | 152 | 3999 | 2, 2 |
| sf | sf, typ, 27 C, 1.20 V, 0.80 V | 125.5 | -3.2 | 1.41 | 1.69 | 144 | 275 | 4004 | 2, 2 |
| sf | sf, typ, 27 C, 1.20 V, 1.20 V | 42.6 | -3.2 | 1.42 | 1.79 |  | 212 | 4004 | 2, 2 |
| fs | fs, typ, 27 C, 1.20 V, 0.80 V | 141.9 | 10.5 | 1.58 | 1.41 | 150 | 254 | 4012 | 2, 2 |
| fs | fs, typ, 27 C, 1.20 V, 1.20 V | 45.5 | 10.5 | 1.59 | 1.62 |  | 211 | 4012 | 2, 2 |
| sf, cold | sf, typ, -20 C, 1.08 V, 0.80 V | 136.8 | -4.1 | 1.30 | 1.62 | 184 | 335 | 4006 | 2, 2 |
| sf, cold | sf, typ, -20 C, 1.08 V, 1.20 V | 42.2 | -4.1 | 1.32 | 1.72 |  | 266 | 911 | 0, 0 |
| fs, cold | fs, typ, -20 C, 1.08 V, 0.80 V | 154.8 | 12.1 | 1.46 | 1.35 | 192 | 309 | 4016 | 2, 2 |
| fs, cold | fs, typ, -20 C, 1.08 V, 1.20 V | 45.1 | 12.1 | 1.48 | 1.57 |  | 262 | 4016 | 2, 2 |
| sf, hot | sf, typ, 105 C, 1.32 V, 0.80 V | 109.1 | -5.1 | 1.63 | 1.58 | 124 | 240 | 4003 | 2, 2 |
| sf, hot | sf, typ, 105 C, 1.32 V, 1.20 V | 43.0 | -5.1 | 1.64 | 1.66 |  | 187 | 4003 | 2, 2 |
| fs, hot | fs, typ, 105 C, 1.32 V, 0.80 V | 121.6 | 9.0 | 1.82 | 1.29 | 129 | 224 | 4011 | 2, 2 |
| fs, hot | fs, typ, 105 C, 1.32 V, 1.20 V | 45.9 | 9.0 | 1.84 | 1.46 |  | 186 | 4011 | 2, 2 |
| vmon over vdd | tt, typ, 27 C, 1.08 V, 1.20 V | 44.1 | 4.6 | 1.52 | 1.52 | 187 | 262 | 4010 | 2, 2 |
| vmon over vdd | ss, wcs, -20 C, 1.08 V, 1.20 V | 53.8 | 6.8 | 1.54 | 1.24 |  | 344 | 4014 | 1, 1 |
| vmon over vdd | ff, bcs, 105 C, 1.08 V, 1.20 V | 35.4 | 0.1 | 1.58 | 1.63 | 144 | 204 | 4005 | 2, 2 |

An empty cell is a testbench that the crossing does not reach (no kit passive in the line or the strobe tree, no vmon in the strobe tree). The strobe unit testbench loads the extracted tree with the extracted bank, and its leaves lie within 1.54 ps of each other at every crossing it reaches.

The receiver, the strobe tree and the line meet every target at every crossing. The smallest strobe-to-clear gap is 1.22 ns (ss transistors with bcs passives, 0.80 V) and the smallest restore margin 0.94 ns (slow, 0.80 V). A passed tap decides within 435 ps at every crossing, inside that gap.

The flip-flop's static boundary case fails at 20 of the 21 crossings, and `make crossings` fails there. The case is a test of the flip-flop's systematic input offset, which exceeds 10 mV in one direction or the other. At a 0.40 V common mode (vmon 0.80 V) the reset-side bleed wins, and q reads 0 with n 10 mV above i. At 0.60 V the pair is strong enough that the bleed no longer counts, and on most crossings q reads 1 with n 10 mV below i, from the unequal loads of set_b and reset_b. The same case failed at 16 of the 21 crossings with the flip-flop's schematic of 2026-12-23 (0.5 um inputs, bleed in place). In the circuit a tap swings its whole rail in about one stage delay, at least 0.80 V in 220 ps at the slowest crossing, so an offset of 20 mV moves the sampling instant by about 6 ps, against a stage of 35 ps or more. The late boundary decision is swept by `make boundary-sweep`, and the late-tap testbench shows that a q settling late moves the registered code by at most 1 LSB. The case stands in `signoff/pending` with its figures.

## Runs outside CI

Runs outside CI on 2026-12-22, on the schematic with estimated wire loads and before the staircase's dead-rail cycles:

| Run | Result |
|---|---|
| `make droop-phases`: staircase at slow with the droop 0.55, 2.0 and 7.8 ns after the seventh rising edge | droop latency 1, 2 and 2 rising edges; no reversal, no wrong flag, smallest gap 1.44 ns. The target prints midscale_typical as missed there, a row that applies at typical only |
| `make gap-crossings`: staircase at typical process with a 1.08 V core rail (vmon reaches 1.20 V) | smallest strobe-to-clear gap 1.45 ns; codes 31, 38, 52, 68, 91, 67, 60, 60, 60 with no reversal, droop latency 1, no wrong flag |
| two-cycle whole-circuit run at fast, before the solver options were settled | 17 ns in 530 s with the default solver at reltol 1e-4; 9 ns in 164 s with KLU at reltol 1e-3 |

## Step halving of the model's whole-core cycles

`make model-halving` (run of 2026-12-24 on the code of commit 8abeeb1, outside CI) runs the model testbench at every corner and its five whole-core cycles again with trapezoidal steps of at most 2.5 ps instead of 5 ps. Codes at 0.80, 0.85, 0.95, 1.05 and 1.20 V:

| Corner | Model | Whole core, 5 ps | Whole core, 2.5 ps | Largest change |
|---|---|---|---|---|
| typical | 30 36 51 65 89 | 30 36 51 65 89 | 30 36 51 66 89 | 1 LSB |
| slow | 18 24 36 50 72 | 18 23 36 50 72 | 18 23 36 50 72 | 0 |
| fast | 48 56 71 87 111 | 48 56 71 87 111 | 48 56 71 87 111 | 0 |

Each corner's run took about 57 CPU-minutes. Single whole-core cycles at 1.20 V run the same day read 85 with Gear steps of 20 ps, 88 with trapezoidal steps of 10 or 7 ps and 89 with trapezoidal steps of 5 or 2.5 ps at typical; 108, 110, 111 and 111 with Gear at 20 ps and trapezoidal at 7, 5 and 2.5 ps at fast; and 71, 72 and 72 with trapezoidal steps of 10, 5 and 2.5 ps at slow.

`make converged-runs` (same day and code) gave the staircase, transfer, separation and mismatch figures of the README's last column and of the datasheet, in about 135 CPU-minutes for the three staircases, 50.9 for the transfer testbench, 10.9 for separation and 22.9 for mismatch.

## Planted faults before the bank was drawn

Four planted faults were caught in the clean-clone CI run of 2026-12-23 on commit b73dec7: flip-flop inputs wired crossed (`tests/faults/saff_inputs_crossed.patch`) and the strobe root's second inverter gated from the wrong phase (`tests/faults/strobe_root_phase.patch`) fail slow_separation, a via left out of the line's unit (`tests/faults/line_i_via_missing.patch`) fails the line's LVS, and a majority term dropped from the bubble filter (`tests/faults/logic_majority_term_dropped.patch`) fails logic_bench. The strobe-phase fault moves the model's `window_ns` from 4.02 ns to -0.03 ns at typical (one whole-core cycle of the patched rx, outside CI), because the strobe leaves then rise 33 ps ahead of the launch.
