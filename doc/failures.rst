Design failures
===============

Each entry gives what failed, its cause and the fix.

Stage-delay testbench found no crossings
----------------------------------------

The first stage-delay run printed no crossing at any rail. The testbench named its top-level rail net ``vmon``, the same as the parameter that signoff appends at the end of every deck, and ngspice then made a separate node ``{vmon}`` that left every line stage unsupplied. Top-level rail nets are now named ``vmon_rail``.

First-cut stage too slow
------------------------

The first line stage (0.6 um inverter NMOS, 2 um clear and 1 um data PMOS in the NOR) ran at 108 ps a stage at 1.00 V typical with its tap loads, against the 70 ps target. Both timed edges were about equally slow. The inverter NMOS was raised to 2.0 um and the NOR's series PMOS to 6 um and 3 um, with the inverter PMOS, data NMOS and clear NMOS cut to the minimum because no timed edge uses them. The stage now runs at 65 ps.

Stage testbench's clear driver too weak
---------------------------------------

In the stage-delay testbench a single 2 um inverter drove the clear net of 128 NORs, so clear fell over about 1 ns and the launch trailed it. The testbench now drives clear through a tapered chain of three inverters.

Icarus bridge garbled wide vector ports
---------------------------------------

With the logic's 127-bit ``q`` port on the d_cosim instance, the Verilog saw a mix of right, shifted and unknown bits, and the code read 127 for a thermometer of 60. ngspice's Icarus bridge handles scalar ports correctly, so the staircase testbench reaches the logic through ``rtl/jamb_tap_cosim.sv``, which has one single-bit port per signal and wraps the unchanged ``jamb_tap_logic``.

Slow restore of the inverter nodes
----------------------------------

With a 0.15 um inverter PMOS, each i node took 1.6 ns after clear to return to 90% of vmon at 0.80 V on the slow corner at -20 C, because the fall is timed through a 2 um NMOS while the rise ran through a device 13 times narrower. Taps passed in one cycle would then start the next one partly discharged, and the code would depend on the cycle before. The PMOS is now 0.5 um, which restores in 0.95 ns and slows the stage by about 3 ps at 1.00 V typical.

Long instance lines lost their rails
------------------------------------

The core's instance lines of the bank, strobe tree and line name more than a hundred nodes. ngspice turns a node that carries the name of a parameter (vdd, vmon) into a separate node once it stands that far down an X line, so the supplies of the bank, the tree and the line floated in the first whole-circuit run. Rails on every long instance line are now named ``vdd_core`` and ``vmon_rail``.

Strobe tree too slow with eight inversions
------------------------------------------

A root inverter and seven binary branch levels of 0.5 um and 1.0 um inverters gave 472 ps of insertion at typical, and tapering the sizes still left 523 ps at slow. In this kit an inverter driving four copies of itself takes about 76 ps, so eight levels cannot meet 400 ps within the power budget. The tree now has four inversions (fan-outs of 2, 8 and 8), each driver on a balanced binary wire tree and skewed toward the rising leaf edge: 197 ps at typical and 312 ps at slow.

Larger trunk drivers slowed the strobe tree
-------------------------------------------

Widening the row drivers or the root loaded the trunk and made the insertion longer. The root was held at 12 um of gate, and the leaf PMOS was raised to 1.5 um instead, because the real flip-flop load raised the leaf slew from 43 ps to 65 ps.

NAND latch too slow behind the sense amplifier
----------------------------------------------

The first flip-flop, with a NAND SR latch straight on the sense-amplifier outputs and a 0.5 um cross-coupled pair, settled in 630 ps at slow and 0.80 V. The cross-coupled pair was cut to the minimum width, and the outputs were buffered into a driver latch: 361 ps.

Flip-flop output coupled back into the decision
-----------------------------------------------

A q driver gated straight from a sense-amplifier output flipped boundary decisions at vmon 1.20 V (typical and fast), because the swing of q coupled back through its gate into the slower output. No device on q is gated by a sense-amplifier output now; each output drives an equal inverter first.

Clear released late through a NOR path
--------------------------------------

The first clear path, a NOR of the clock and its delayed copy driving a buffer chain, released clear at 0.285 ns with a 142 ps fall. Two NAND predrivers now drive the split output stage directly, one per driver gate, so the two halves never conduct together: release at 0.138 ns with a 78 ps fall at typical.

Wide single-finger PMOS lost current
------------------------------------

In the clear driver a 40 um single-finger PMOS gave a third of the current per micron of a 10 um one at slow, and the return of clear came about 700 ps late. The kit's PMOS model loses current per micron above about 10 um in one finger, so the driver uses fingers of 8 um at most.

Clear return spread over the corners
------------------------------------

With a plain inverter sensing the RC ramp, the return of clear spread by a factor of 1.84 between slow and fast, because at 1.08 V and -20 C both devices sit near threshold at the trip point. A ratioed detector that trips near the NMOS threshold makes a slow die trip earlier on the ramp, which offsets its slower logic: 1.80 to 2.03 ns over the three corners. The ramp is precharged while the clock is high and discharged through the resistor only while it is low, because a plain RC would not reset within the high phase.

Operating point of the loaded line at slow
------------------------------------------

At the slow corner ngspice found no operating point for the line with its tap loads (gmin and source stepping ended in NaN), and the whole-circuit decks failed the same way at typical. The receiver's testbench sets the cleared line's nodes with ``.nodeset``, and the whole-circuit and command testbenches ramp both rails from zero and start the transient with ``uic``, so they need no operating point at all.

Clear spine coupled to the rails
--------------------------------

The first drawn line had its clear spine 3.7 um wide on Metal3 and Metal4, 0.24 um from the vmon and vss spines on both sides, and the extracted clear net carried 1.02 pF of wiring, against 0.1 pF estimated. Almost all of it was side coupling to the two rails. The spine is now 2.58 um wide and keeps 0.8 um from each rail: 0.45 pF, for an IR drop of 7.5 mV instead of 5.2 mV at the 13 mA peak.

Boundary flip-flop stalls at a low common mode
----------------------------------------------

A flip-flop whose inputs sit 10 mV apart around vmon/2 did not decide within 3.0 ns of the strobe at vmon 0.80 V on the slow corner (with worst-case or best-case passives), with sf and fs process at -20 C and 1.08 V, and with sf process at 27 C and 1.20 V. It also failed at vmon 0.90 and 1.00 V on the slow corner and at 0.80 V typical. Each such run gives two wrong q and two hold errors in the flip-flop testbench, because q keeps its value from the cycle before. At 0.40 V, slow and cold, the 0.5 um input NMOS carries about 16 nA, so the inner nodes fall by about 25 mV a nanosecond and the latch never starts.

It is not fixed. Equal bleed devices beside the input pair made the latch fire, but they pulled the inner nodes to ground, the pair lost its drain voltage, and the decision went the wrong way. A 0.15 um PMOS pair sourced from the strobe, whose drains drive 0.2 um assist NMOS beside the input pair, settled every static boundary tried within 2.91 ns. It costs 23% more tap load and eight more devices in each flip-flop, and near vmon 1.05 V on the slow corner, where both pairs sit near threshold at the 1.08 V core rail, it leaves only 0.09 ns to the 3.0 ns check. In the circuit the line keeps running after the strobe, so a boundary tap's inputs reach full swing within one stage delay, and a tap crossing at the strobe decides within 346 ps at the slow corner and 0.80 V.

A third attempt turned the sense amplifier over. Its input pair is PMOS, with the same 0.5/0.13 um gate on each tap, under a 2 um PMOS tail on the inverted strobe. The outputs are discharged while the strobe is low and the lower input wins, so the gate on i[k] drives the set side, one inverter drives the pull-up of q and two drive its pull-down. The inner nodes have no discharge devices, and the flip-flop keeps its 23 devices. Each tap sees 0.53 to 0.56 fF instead of 0.61 to 0.62 fF. The boundary then decided at every crossing with vmon 0.80 V, within 0.92 ns on ss at -20 C, and at the three corners at 1.00 V (1.91 ns slow, 0.42 ns typical, 0.25 ns fast). It stalls near the top of the range instead. With vmon 1.20 V over a 1.08 V core rail, on ss at -20 C (either passives) and on fs at -20 C, the gates of the pair sit only 0.48 V below the rail and each input carries about 130 nA on ss, so the boundary gives 2 wrong q and 2 hold errors. On ss at -20 C it decided in 2.73 ns at 1.05 V and not at all from 1.10 V. A passed tap decided in at most 380 ps, up to 98 ps later than before, because the drive of the pair no longer rises with vmon and the strobe passes one more inverter. Each flip-flop takes 41 fJ a cycle at typical against 25 fJ, about 0.26 mW more for the bank. It is not adopted, because it moves the stall from the bottom of the vmon range to the top.

Stage testbench too short at slow and 0.80 V
--------------------------------------------

With the extracted line, tap 24 crosses at 7.09 ns at the slow corner with vmon 0.80 V, after the 6.5 ns transient has ended, so the measure found nothing and the run was void. The transient is now 10 ns, and the stage runs at 220 ps there.

Transfer codes below the whole circuit's
----------------------------------------

At 1.20 V typical the transfer testbench counted 87 taps inside the strobe leaf's window where the staircase registered 91. Two causes add up. A flip-flop still registers a tap that crosses after its strobe leaf's 50% point, by 48 ps at 1.20 V and 89 ps at 0.85 V (typical), so the leaf window was about one tap short. The larger part came from the solver. With Gear steps of up to 20 ps the line runs about 4% slow at 1.20 V against a run converged at 1 ps (164 ps at tap 92), and how slow depends on the breakpoints that other sources add to a deck, so with the drawn line a whole-core cycle read 91 where converged runs read 94 and the staircase 93. The testbench now measures the aperture at each rail point with one flip-flop fed the recorded leaf edge and tap edge, and counts each point's taps against the leaf window plus that aperture. Run with trapezoidal steps of at most 5 ps, its codes equalled those of whole-core cycles at 0.85, 0.95, 1.05 and 1.20 V at typical and came within 1 LSB at fast. That setting costs about 2.4 times the CPU time, so every whole-circuit testbench then kept the 20 ps Gear steps and compared codes on equal numerics, which left the model fitted on the same error; the entry "Model fitted and compared on unconverged steps" below tells how that was found and mended.

Routed logic netlist out of port order
--------------------------------------

The flow writes the routed logic with its ports in the order clk_logic, down, rst_n, up, code, q, target, where the power testbench wires them in the order of the RTL, so the converted subcircuit would have joined the flip-flop bank's outputs to the wrong pins without any error. Its clock tree also adds dummy inverter loads whose outputs are left open, which the conversion refused. The SPICE conversion now takes the port order from the Makefile and fails unless it names every port exactly once, and an open output pin gets a node of its own.

Transfer launch cut too short
-----------------------------

The transfer testbench's long launch was cut from 8.5 to 7.5 ns to save CPU time. At the slow corner one tap below saturation then had no crossing at the lower of its two bracketing rail points, and the testbench failed on ``missing_brackets``. The launch is back at 8.5 ns, which costs about 8 s of CPU time a launch. The time was found instead by bisecting the aperture at 0.85, 1.00 and 1.20 V only and interpolating it in stage delay at the six other points.

Dead monitored rail read full scale
-----------------------------------

With vmon held at 0 V while the core rail was up, the registered code read 127 and then 0. Both inputs of every flip-flop sat at 0 V, the input pair carried no current, the inner nodes stayed precharged and the SR latch kept whatever q it had from power-up. A regulator starting its rail from zero would have been told to go down. Each flip-flop now has a 0.15/4.0 um NMOS from its reset-side inner node to the tail, gated by the core rail, so it conducts only while the strobe holds the tail on. With no input difference the reset side then wins within 0.8 ns at typical and q reads not passed. A 2 um long device also worked but moved the sampling instant of a swinging tap by 160 ps at 0.80 V on the slow corner. At 4 um the shift is 18 ps there and under 15 ps at 1.20 V, and the codes of the staircase at typical moved by at most 1 LSB. An 8 um device was too weak on the slow corner for the first cycle after power-up. The staircase now starts with two dead-rail cycles after reset, which must read 0 with up asserted at every corner.

Staircase slowed by the logic's coupling
----------------------------------------

The staircase cost about 2.4 times a plain whole-core cycle per nanosecond, so each corner took 28 minutes and the CI run needed 190 to 240 CPU-minutes. The cost was not the Icarus co-simulation itself. Once a deck holds an XSPICE device, ngspice lowers its truncation-error tolerance trtol from 7 to 1, and the staircase took a third more time points than the same deck without the d_cosim instance. ``.option xtrtol=7`` keeps trtol at the value of the other whole-circuit decks: 24 ns of the staircase then took 196 s of CPU time instead of 351 s, and its codes now equal those of the transfer testbench and the whole-core cycles at the same rails, since all of them run on the same numerics.

Clock edge moved too close to power-up
--------------------------------------

To save CPU time the launching clock edge of the command testbenches was moved from 2.0 to 1.0 ns after the rails start. At the slow corner the receiver and the line were not settled by then: the strobe-to-launch window came out 83 ps short, the transfer codes read 1 to 2 LSB low at slow, and at vmon 0.80 V the line needed about 1.5 ns from power-up to restore its taps, so a flip-flop started its first strobe with q high. The edge is back at 2.0 ns, because in the circuit every launch follows a whole low phase.

Late boundary tap corrupted the binary code
-------------------------------------------

The boundary tap's flip-flop can decide up to about 2.2 ns after its strobe leaf at the slow corner and 0.80 V, so its q settles about 6.5 ns after the rising edge, close to the edge that registers the code. The binary encoder turned the filtered taps into a one-hot edge and seven OR trees. A tap that settled near the register edge moved several OR trees at once on paths of unequal delay, and the register could take a code far from both states of the tap. The late-tap testbench on the routed binary encoder (``make late-tap LATE_TAP_FLOW=...`` on a flow of the RTL and flow set-up of commit 6c4a9e0, run of 2026-12-24) registered 4231 wrong codes of 218592 reads at the slow Liberty, worst 63 LSB off, and 1702 at the fast Liberty, worst 94 LSB off. Every one came at the first edge after a flip between 6.12 and 7.38 ns (slow) or 7.24 and 7.74 ns (fast) after the launching edge. With taps 1 to 63 passed and q[64] rising 6.72 ns after the edge the register took 127, and with taps 1 to 111 passed and q[112] falling 7.58 ns after the edge at the fast Liberty it took 17. The encoder is now a thermometer-to-Gray encoder in which every tap feeds exactly one Gray bit, with the decode and the compare after the register, and the same testbench reads no wrong code at either corner.

Gray decode too slow for the output timing
------------------------------------------

With the decode after the register the code must settle within 1.5 ns of the clock edge at the slow Liberty with 5% derate. The first routed Gray logic missed it by 0.451 ns, because synthesis folded the prefix XOR of the decode into a chain of six gates. Written as balanced trees with the inner nets kept, it missed by 0.19 ns, since synthesis still shared gates between the output nets and the compare and the flow put a 0.17 ns buffer on every output port. Each XOR of the decode is now a cell of its own that synthesis keeps, the compare decodes the register separately, the ports are not buffered, and the clock tree is built of buf_16 cells, which take 0.26 ns from clk_logic to the registers at the slow corner where the flow's own buf_4 tree took 0.35 ns. The code now settles 1.417 ns after the edge and the flags 2.294 ns, and the worst setup slack is 0.083 ns.

Bank decision over 300 ps at slow
---------------------------------

With 0.5 um inputs and a 2 um tail the bank decided a passed tap in 311 ps at slow (ss, -20 C, 1.08 V, taps at 0.80 V) on its schematic, against its 300 ps. One flip-flop took 304 ps: 57 ps from the strobe to the inner node, 78 ps for the latch, 74 ps through the set inverter, 46 ps through the set_bar inverter and 49 ps to q. Three attempts were made, each run with ``signoff sim signoff/saff_bank.toml bank_decision`` (2026-12-24).

1. The tail, the latch and the bleed, on the schematic. A 3 or 4 um tail saved 4 ps and a 6 um bleed 1 ps. A wider latch NMOS (0.3 um) or PMOS (0.3 um) cost 41 and 22 ps, because their drains load set_b and reset_b, and wider output inverters cost more on set_b than they saved. The latch waits on the input pair, whose gate at 0.80 V has little overdrive at slow and cold.
2. A 0.8 um input pair with a 3 um tail: 276.6 ps for the schematic bank at slow. Each tap carries about 0.3 fF more, and the launch testbenches' tap load and rx_unit's estimated tap gates follow the new size. Drawn, the bank read 488.7 ps at slow. The cell grew from 7.56 to 9.12 um to take the seven output devices, and set_b and reset_b ran side by side on Metal2 for about 4.7 um, 1.29 fF apart. Moving the set_b lane away from reset_b gave 435.8 ps.
3. The set and reset inverter PMOS at 1.0 um instead of 0.5 um, the two inverters moved next to the latch, set_b on Metal3 and reset_b on Metal2 0.9 um apart (0.34 fF between them), and set brought up at the top of its drain column: 373.6 ps at slow, 223.2 ps at typical and 154.9 ps at fast. The extracted wiring is 1.67 fF on set_b, 1.79 fF on reset_b, 1.48 fF on set and 1.86 fF on set_bar.

With all of set_b's wiring taken out of a copy of the slow deck, it still reads 285 ps, so the remaining distance is in the cross-coupled gates, the contact pitch of the latch row and the 3.8 um from the latch across the strobe trunk to the inverters. Reaching 300 ps needs a new floorplan of the output stage, with the set inverter and set_bar_p beside the latch, or one inverter fewer between the latch and q. The row stands in ``signoff/pending`` with its best figure.

Model read high against the extracted bank
------------------------------------------

With the bank extracted, the model testbench read up to 3 LSB above the whole-core cycles at fast (111 against 108 at 1.20 V), against its 2 LSB. The launches that fit the model load each tap with the flip-flop devices that touch it, and those carried none of the bank's tap wiring, about 0.35 fF a tap, so the line in the launches ran 1.9% faster than under the whole idle bank (``make tap-load-check``, typical). Adding the extracted capacitors on inp and inn alone overshot by 1.7%, because the schematic devices keep the kit's pre-layout allowance on their overlap capacitance, which the extracted devices drop. The tap load now takes the capacitors on inp and inn from the flip-flop's extraction and its devices run with pre_layout=0: 72.464 ps a stage against 72.476 ps under the whole bank, and the model agrees with the whole core to 0 LSB at slow and fast (runs of 2026-12-24 outside CI).

Bank testbench loaded q too lightly
-----------------------------------

The bank's testbench loaded each q with one inv_4, 10.55 fF at the slow Liberty, and timed only q's rise. The routed logic puts 8.3 to 40.2 fF on q (pin capacitance and routed wire, median 23.1 fF), and the 0.95 um pull-down is the slower side at that load: one extracted flip-flop at slow turned q in 367 ps rising and 365 ps falling with the inv_4, and in 428 ps rising and 446 ps falling with 40 fF. The SDC's q arrival of 4.8 ns, taken from the lighter load, was 33 ps early. The testbench now puts the heaviest load on every q (the inv_4 and 29.6 fF) and times q's rise for a passed tap and its fall for a reversed one: 451.2 ps at slow, 282.8 ps at typical and 207.5 ps at fast (2026-12-24). The SDC takes q 4.9 ns after clk_logic with a 0.25 ns edge. The whole-circuit testbenches keep one inv_4 on each q, because the code is fixed at the strobe and q's load moves only q's arrival.

Model fitted and compared on unconverged steps
----------------------------------------------

The model testbench fitted the model from launches, aperture runs and whole-core cycles on Gear steps of at most 20 ps and compared it with whole-core cycles on the same steps, so their shared error cancelled and model_agreement read 1, 0 and 0 LSB. Against whole-core cycles on trapezoidal steps of at most 5 ps the model missed by 3 LSB at fast: 47 54 69 84 108 against 48 56 71 87 111 at 0.80, 0.85, 0.95, 1.05 and 1.20 V (``signoff sim signoff/jamb_tap.toml model --corner fast``, 2026-12-24, with the row ``model_converged`` added first). The step alone caused it. At 1.20 V typical a launch reads 47.14 ps a stage with Gear at 20 ps and 45.27 ps with trapezoidal steps of 5 ps, and one whole-core cycle reads 85 with Gear at 20 ps, 88 with trapezoidal steps of 10 or 7 ps and 89 with trapezoidal steps of 5 or 2.5 ps. Halving the 5 ps step also left 111 at fast and 72 at slow, at 1.20 V.

The model testbench now runs its launches and its five whole-core cycles on trapezoidal steps of at most 5 ps. Its aperture runs take trapezoidal steps of 5 ps instead of Gear steps of 2 ps, which bisect the same aperture, 63.96 ps at 1.20 V typical, in 40% less time. The model now agrees with the converged whole-core cycles within 0, 1 and 0 LSB at typical, slow and fast, the worst being 24 against 23 at 0.85 V slow. Run again with steps of at most 2.5 ps, fourteen of the fifteen cycles read the same code and one read 66 against 65 at 1.05 V typical (``make model-halving``, 2026-12-24), so the row says that halving moves a code by at most 1 LSB.

These cheaper settings were tried first, at 1.20 V typical unless named, and none kept the codes of the 5 ps run: trapezoidal steps of 7 ps (88, and 110 at fast); trapezoidal steps of 10 ps at slow (71 against 72); trapezoidal steps of 10 or 20 ps with reltol 1e-4 (88); trapezoidal steps of up to 20 ps with trtol 1 (87); Gear steps of 10 ps with reltol 1e-4 (87); the 5 ps run with vntol 1e-4 and abstol 1e-9 (88, for 7% fewer iterations). reltol 2e-3 kept the codes but not the time, since each step still took about three iterations. An operating point in place of the 2 ns power-up would have saved 14% of a whole-core cycle, but at slow the bank's operating point failed dynamic gmin, true gmin and source stepping, with or without a nodeset on every q. Each iteration loads about 5800 PSP transistors, which take nine tenths of the run's time, so the time follows the number of steps.

The other command testbenches keep Gear at 20 ps in CI, because on the converged setting they took about 160 CPU-minutes more (``make converged-runs``: transfer 50.9, separation 10.9, mismatch 22.9 and the three staircases about 45 each, against about 21, 4.4, 10 and 15 each on Gear). Even so the clean-clone CI run took 182.7 CPU-minutes against CI's 150 on an otherwise idle machine (commit 206bcb6; the parent commit took 146.9 on the same machine), and the miss stands in ``signoff/pending`` as ``ci_cpu_budget``. ``make converged-runs`` runs the staircase, transfer, separation and mismatch testbenches on the converged setting for the datasheet.

