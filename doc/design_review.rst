Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again after the first cut changed the strobe tree, the flip-flop latch and the clear delay. Each finding below names its failing case, its severity, the fix or the reason for none, and the test or run that covers it. The first ten come from the review of the plan, 11 to 18 from the review of the changed plan, 19 to 21 from the review of the first whole circuit, read as netlists and as waveforms of a clean-clone CI run, 22 to 25 from the review of the drawn line and of the plan for the drawn core, 26 to 29 from the review of the drawn strobe tree, in which the routed logic was simulated at gate level with the flow's own delays, 30 and 31 from the review of the plan as changed for the drawn flip-flop bank (taller cells, wider inputs, no NAND latch), run on the extracted bank, and 32 from a check of the model against converged whole-core runs.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The clear reverses the flip-flop inputs before they decide
     - Slow corner, vmon 0.80 V: a clear 200 ps after the strobe reverses a passed tap that needs about 300 ps to decide
     - serious
     - clear rises only after a delay on the falling-edge path of rx (a kit rppd resistor into a MIM capacitor), at least 1.0 ns after the strobe; launch is its complement
     - the staircase testbench prints ``strobe_clear_gap_ns`` at every corner (1.44 ns or more, including vmon 0.80 V at slow and -20 C); ``make gap-crossings`` for vmon 1.20 V over a 1.08 V core rail
   * - 2
     - The planned stage delay cannot be built from x1 kit cells
     - x1 inverter and NOR2 with tap loads give about 100 ps at 1.00 V typical, so code 30 to 37
     - serious
     - stage sized by hand from a stage-delay table (inverter NMOS 2.0 um, NOR PMOS 6 um and 3 um); 68 ps at 1.00 V typical, code 60
     - ``stage`` testbench (table in the README); ``midscale_typical`` and ``step_width``
   * - 3
     - Row turns make three stages much slower
     - four rows of 32 put a full row of wire on three stages
     - serious
     - two rows of 64 back to back, one turn of a row height, drawn by ``layout/line.py``; the model carries a turn term fitted from the extracted line
     - ``stage_uniformity`` in ``signoff/line.toml`` (the turn is the widest stage, 1.2 to 2.2% above the mean on the extraction); ``model`` prints ``turn_ratio`` and meets ``model_agreement`` at every corner
   * - 4
     - A binary-search mux encoder misses timing
     - six mux levels in series, about 3.3 ns plus compare against 3.0 ns
     - serious
     - majority filter, one-hot edge and 64-input OR trees
     - ``logic_flow``: the routed logic in the stock OpenROAD flow at the slow and fast Liberty corners with 5% derate, 0.370 ns of setup slack with q arriving 4.7 ns after clk_logic
   * - 5
     - The transfer testbench loses crossings it interpolates
     - between two rail points the code moves 4 to 7 LSB, so those taps cross after the strobe at the lower point
     - serious
     - crossing times come from one launch with an 8 ns high phase at each of nine rail points; the window from a normal cycle
     - ``transfer`` prints ``missing_brackets`` and exits non-zero unless it is 0
   * - 6
     - The droop count sits on its limit when counted as elapsed time
     - 16.1 ns at slow reads 2.01 cycles
     - serious
     - ``droop_cycles`` counts rising edges of clk_in after the droop up to the one that registers a code within 1 LSB of the settled one, which must then hold; one register stage
     - ``droop_latency`` at every corner (1 edge); ``make droop-phases`` at slow with the droop 0.55, 2.0 and 7.8 ns after the edge gave 1, 2 and 2 edges
   * - 7
     - The whole-circuit run has no CPU margin
     - about 4,000 PSP devices over 14 cycles, 15 to 25 min a corner
     - serious
     - warm-up and nine cycles only; KLU at reltol 1e-3; rails ramp from zero so that no operating point is solved; one inv_4 as the logic load of each q
     - a two-cycle run at fast took 530 s for 17 ns with the default solver and 164 s for 9 ns with KLU; the wall time of every testbench is in the README (staircase 20 to 28 min a corner)
   * - 8
     - The mismatch budget is too loose for whole-tap counting
     - at 0.7 LSB sigma about 7% of 20-seed sets span 4
     - minor
     - sigma aimed under 0.55 LSB
     - ``mismatch`` prints the span, the sigma of the counts and the sigma of tap 40's launch-to-crossing time
   * - 9
     - The block power split did not follow from its basis
     - 127 flip-flops at 30 fJ give 0.48 mW, not 1.20
     - minor
     - budget recomputed to 2.0 of 3.0 mW
     - ``power`` prints the power of each rail
   * - 10
     - The stretch row was expected out of reach
     - step 1 / (code x sensitivity) at code 64 and 1.4 per volt is 11 mV
     - minor
     - the measured stage table gives a sensitivity near 2.5 per volt at 1.00 V, so the step is near 6 mV (finding 16); the stretch row is judged by the model, which is open
     - ``fine_step_model``, open with the model
   * - 11
     - The changed latch, as first described, could force q high in precharge
     - if both driver gates sat low in precharge, the pull-up would fight a low q for 4 ns
     - serious as described, none in the netlist
     - the netlist gates the pull-up through a second inverter, so both drivers are off in precharge and the keeper holds q; the plan text now says so
     - ``saff_unit`` prints ``hold_errors`` through two precharges and a late input reversal
   * - 12
     - The inverter nodes restore too slowly after clear
     - 0.15 um inverter PMOS, slow, -20 C, 0.80 V: i returns to 90% of vmon 1.6 ns after clear, so the next launch finds taps partly discharged
     - serious
     - inverter PMOS raised to 0.5 um: 0.95 ns, at 3 ps more stage delay
     - no reversal at any corner of the staircase, whose 1.20 V cycle is followed by 1.05 V; a dedicated check of the previous cycle's effect is not run
   * - 13
     - The droop placed just after a launch often settles in one edge, and the run ended before the last code was read
     - the seventh cycle's sample is already within 1 LSB of the drooped code, so a second register stage would still read 2
     - serious for verification
     - the staircase now runs to 84 ns so the code of edge 10 is read; the row's phase is the one the specification's plan fixes, and the other phases are a run outside CI
     - ``droop_latency``; ``make droop-phases`` (1, 2 and 2 edges at slow)
   * - 14
     - The strobe-to-clear gap may fall under 1.0 ns where process and passives cross
     - ss transistors with bcs passives shorten the RC while the strobe tree slows
     - minor
     - the gap is printed at every corner; crossings of transistors and passives are run outside CI
     - ``strobe_clear_gap_ns`` (1.44 ns smallest, at typical and slow); ``rx_unit`` gave 2.2 ns at ss with 105 C; crossings with bcs passives are not run
   * - 15
     - A passed tap at 0.80 V, slow, decides in 361 ps against the plan's 300 ps
     - saff_unit at slow, vmon 0.80 V
     - minor
     - not resized: a 1.0 um pair gains only 40 ps and adds 5 ps to every stage; the 1.0 ns gap to clear covers the decision
     - ``saff_unit`` prints ``decide_passed_ps`` at every corner
   * - 16
     - The plan's sensitivity budget disagrees with the measured stage table
     - the table fits an alpha-power law with Vt 0.49 V and alpha 1.8, giving 2.5 per volt at 1.00 V
     - minor
     - the model takes its parameters from simulation, not from the budget
     - model bench, open
   * - 17
     - The clear net is about twice the 0.6 pF budgeted
     - 768 um of clear PMOS gate is 1.2 to 1.4 pF
     - minor
     - rx's clear driver is sized for 1.15 pF plus the spine; the power row still holds
     - ``power``
   * - 18
     - The CPU budget exceeds the CI aim
     - a staircase near 25 to 30 min a corner plus a power deck with the synthesised logic
     - minor
     - the three staircases start with every other testbench in parallel on eight cores
     - CI wall time in the README
   * - 19
     - The transfer testbench's codes sit below the whole circuit's
     - typical: 87 taps inside the leaf window at 1.20 V where the staircase registers 91, 57 against 60 at 1.00 V; the gap grows as the stage gets faster, as a fixed sampling delay of about 150 ps behind the strobe leaf would give
     - serious for the model and the datasheet
     - the transfer testbench bisects one flip-flop's aperture at each rail point (a recorded tap edge swept past a recorded leaf edge) and counts against the leaf window plus that aperture, 97 ps at 0.85 V and 55 ps at 1.20 V at typical; most of the rest of the gap was the 20 ps Gear step, which every whole-circuit testbench now shares, so codes are compared on equal numerics
     - ``model`` counts with the same window (the leaf plus a fitted aperture) and compares with whole-core launches at the five staircase levels at every corner (``model_agreement``); ``transfer`` prints its code and a whole-core code at 1.05 V and ``core_difference_lsb`` at every corner
   * - 20
     - The clear release pulls a current spike from the monitored rail
     - all 128 clear PMOS charge their stack nodes at once when clear falls; a thin drawn vmon or vss rail would tilt the release along the row, and capacitance-only extraction does not see it
     - minor on the schematic, serious for the drawn line
     - the drawn line's vmon and vss spines are Metal3 and Metal4 in parallel, fed at both row ends and the centre, and sized by hand for 5.5 mV and 5.0 mV at the measured 16.2 mA peak; the clear spine is fed from the row centre (7.5 mV); every stage carries a 5.05/0.75 um NMOS capacitor on vmon under its vss spine
     - ``power`` prints ``monitored_rail_peak_ma`` and ``monitored_rail_charge_pc`` (16.2 mA and 2.11 pC at typical); the drop is written beside the rail widths in ``layout/line.py``
   * - 21
     - The code counts clk_in's duty cycle, and nothing says by how much
     - a 45% or 55% duty cycle moves the window by 0.4 ns, about 6 LSB at 1.00 V typical
     - minor
     - none in the circuit, because the window is the high phase by design
     - ``make duty-cycle``: whole-core cycles at 45, 50 and 55% at typical give 0.70, 1.10 and 1.80 LSB per percent at 0.85, 1.00 and 1.20 V; the model prints the sensitivity at every rail point and corner, and the datasheet gives both
   * - 22
     - A dead monitored rail reads full scale
     - vmon held at 0 V while vdd is up, after reset: the registered code read 127 and then 0, because both inputs of every flip-flop sat at 0 V and each latch kept its power-up state; a regulator starting its rail from zero is told to go down
     - serious
     - a 0.15/4.0 um NMOS from the reset-side inner node to the tail, gated by the core rail, so a flip-flop with no input difference reads not passed while the strobe holds the tail on; it moves a swinging tap's sampling instant by under 20 ps
     - the staircase starts with two cycles at vmon 0 V after reset and prints ``dead_rail_errors`` (cycles not reading 0 with up asserted), the project's own row ``dead_rail`` at every corner
   * - 23
     - The flip-flop's static boundary case is not the case the circuit meets
     - the static case (inputs 10 mV apart about vmon/2, held) does not decide in 3 ns at 0.80 V slow and cold, while in the circuit the boundary tap's inputs part within one stage delay; only one launch phase had been measured (346 ps)
     - minor as found; the sweep shows a timing fault
     - the static case stays listed; ``benches/boundary_sweep.py`` sweeps clk_in's falling edge in 1 ps steps across the boundary tap's crossing (tap 18) at the slow corner and 0.80 V, in rx, the extracted line, the strobe tree and that tap's flip-flop, and prints the longest decision and the margin from q settled to the next register edge
     - ``make boundary-sweep`` (outside CI, 40.7 CPU-minutes with the 5 ps steps the case needs): the longest decision is 1882 ps and the margin 1.988 ns, under the 3.3 ns that the binary encoder's timing assumed. The Gray encoder needs no such margin, since a late tap moves only its own Gray bit, and the ``late_tap`` testbench sweeps q[k] past the next register edge (findings 26 and 29), so no pending row stands for the margin
   * - 24
     - CI does not fit a 2-core machine
     - 190 to 240 CPU-minutes a run; pinned to 2 cores a clean-clone run took 99.5 minutes against CI's 120-minute limit
     - serious
     - ngspice lowered trtol to 1 in every deck with d_cosim, which cost the staircase half its time; ``xtrtol=7`` keeps the other decks' setting. Launches load each tap with only the flip-flop devices that touch it (``benches/tap_load.spice``), within 0.03% of the whole bank's stage delay at typical; the power deck measures one whole cycle; the logic_flow testbench reads the build's flow run instead of routing the logic a second time
     - ``.ci/run`` prints its CPU time beside its wall time; ``make tap-load-check`` compares the two tap loads
   * - 25
     - A leaf driver drawn in the flip-flop cell fails both LVS runs
     - with the driver inside the flip-flop cell the bank's extraction has 256 devices more than its schematic and the tree's has no strobe[k] nets
     - serious for sign-off
     - the leaf drivers are drawn in the strobe tree's own GDS, in a band beyond each flip-flop's far edge, and reach each flip-flop's strobe pad on Metal3; each GDS matches its own schematic
     - LVS of ``signoff/strobe.toml`` (match); the bank's own LVS in ``signoff/saff_bank.toml`` once it is drawn
   * - 26
     - A late boundary tap corrupts the binary code
     - the boundary tap's flip-flop decides up to 2171 ps after its leaf at slow and 0.80 V, so its q settles about 6.5 ns after the rising edge. In the routed logic with the flow's delays at the slow Liberty, taps 1 to k-1 passed and q[k] flipping late, the one-hot edge and seven OR trees registered a code other than k-1 or k at 121 of 780 points whenever q[k] settled 6.35 to 7.35 ns after the edge, up to 63 LSB off
     - serious
     - a thermometer-to-Gray encoder in which every filtered tap feeds exactly one Gray bit, seven Gray and seven target flip-flops, and Gray-to-binary and the compare after the register with no second register stage
     - the ``late_tap`` testbench and its rows ``late_tap_codes`` and ``late_tap_flags``; the binary encoder (``tests/faults/logic_binary_encoder.patch``) is a planted fault that must fail ``late_tap_codes``
   * - 27
     - Flags decoded after the register are unknown in reset
     - with the compare after the register and the target taken straight from its pins, up and down are unknown while the target is unknown in reset, and they move when the target changes in the low phase
     - serious
     - the target is registered on the same edge as the Gray code and reset to 0, so code and target are both 0 in reset and the flags change only after a rising edge
     - ``logic_reset`` (no unknown output in reset with every input unknown) and ``logic_bench`` (outputs move only on a rising edge or on reset while the target changes in the low phase)
   * - 28
     - Outputs read before they settle
     - the decode and compare after the register take about 1.8 ns at the slow Liberty with derate, and the staircase read the outputs 1.5 ns after clk_in rose; a step from 59 to 60 with target 60 passes through 63 and 61 on the way, so down pulses for about a nanosecond
     - serious
     - the SDC's output delays require code within 1.5 ns and the flags within 2.5 ns of the edge at clk_logic, at the slow Liberty with 5% derate; the two inner levels of the three-level Gray decode are kept as nets so that synthesis does not fold them into a chain; the staircase and the ramp read the outputs 3.0 ns after each rising edge of clk_in
     - the flow's setup slack (``logic_setup_slack``); ``late_tap`` prints the clock-to-output times from OpenSTA and the latest output change it saw; the staircase's read time
   * - 29
     - No testbench can show a late tap
     - the staircase runs the logic as zero-delay RTL, logic_bench and logic_reset are zero-delay, and the flow times q as settled 4.7 ns after clk_logic, so the binary encoder passed every row, and so would a Gray code formed as bin ^ (bin >> 1) from it
     - serious for sign-off
     - a gate-level testbench of the routed netlist with the flow's delays from its SPEF at the slow and fast Liberty, q[k] swept in 20 ps steps from the SDC's q arrival to past the next register edge for every k and both directions, and two adjacent taps likewise
     - ``late_tap`` in CI, which fails when a path it checks has no delay; the binary encoder and the bin ^ (bin >> 1) encoder (``tests/faults/logic_gray_from_binary.patch``) are planted faults that must fail it
   * - 30
     - q's arrival is timed with a quarter of its load
     - the bank's testbench and the SDC's q arrival took one inv_4 (10.55 fF at the slow Liberty) on q, while the routed logic puts 8.3 to 40.2 fF on it (pins and routed wire, median 23.1 fF). With 29.6 fF added on every q the extracted bank decides in 433.7 ps at slow instead of 373.6 ps, so q is valid 4.833 ns after clk_logic against the SDC's 4.8 ns, and q's edge takes 209 ps against the SDC's 0.1 ns. The logic still meets setup (1.654 ns on the worst q path)
     - medium
     - the bank's testbench loads every q with the heaviest routed load (the inv_4 and 29.6 fF); the SDC takes q 4.9 ns after clk_logic with a 0.25 ns edge. The wire from the bank to the logic is not known until the macro is placed, and the whole-circuit testbenches keep one inv_4, since q's load does not move the code
     - ``bank_decision`` (``signoff/saff_bank.toml``, 451.2 ps at slow, open); the flow's setup slack (``logic_setup_slack``)
   * - 31
     - The bank's testbench times only a rising q
     - one extracted flip-flop at slow with 40 fF on q turns q in 427.9 ps rising and 446.4 ps falling, so the 0.95 um pull-down is the slower side and the worst decision was not measured
     - minor
     - the testbench strobes a third time with the taps reversed and times q's fall as well as its rise
     - ``bank_decision``
   * - 32
     - Model fitted and compared on one unconverged step
     - 3 LSB off converged whole-core codes at slow and fast
     - serious
     - launches and cycles on trapezoidal 5 ps steps
     - ``model_converged``, ``model_agreement``; ``make model-halving``

The review of the changed bank plan could not check the coupling between the strobe tree's Metal4 and reset_b's Metal2, which overlap in 72 of the 127 cells by up to 0.78 um² (about 18 aF of plate capacitance each, plus fringe) and which neither block's extraction holds, nor the boundary sweep on the drawn flip-flop.

Budget after the first cut
--------------------------

The stage-delay table gives 68 ps a stage at 1.00 V typical with the tap loads, against the 70 ps target and the 83 ps edge of midscale_typical, and the staircase reads code 60 there. The sensitivity of the stage delay to vmon is near 2.5 per volt at 1.00 V, not the 1.4 of the plan, so a code step is 6 to 9 mV over the whole range at every corner.

A two-cycle whole-circuit run at the fast corner took 530 s for 17 ns with ngspice's default solver at reltol 1e-4. With KLU at reltol 1e-3 one cycle took under 3 minutes, and the nine-cycle staircase took 20 to 28 minutes a corner in CI, the longest path of the run. The three staircases run side by side with every other testbench, and the whole CI run took 28.5 minutes.
