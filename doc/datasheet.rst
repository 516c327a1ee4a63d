jamb-tap
========

Per-cycle critical-path replica monitor on IHP SG13G2

Design
------

jamb-tap measures the speed of a processor's scalable rail (vmon, 0.80 to 1.20 V) once in every cycle of a 125 MHz clock and returns it as a 7-bit code, with an up, hold or down flag against a static target code. A regulator therefore sees a droop within two cycles.

The rising edge of clk_in launches an edge into a line of 128 INV-NOR stages powered from vmon. The falling edge fires 127 StrongARM flip-flops on the core rail (vdd), each comparing a stage's NOR node n[k] with its inverter node i[k], so the bank holds a thermometer code of how far the edge travelled in the high phase. While clk_in is low the NOR inputs hold every stage cleared, and each cycle starts from the same state. Logic on the core rail removes single bubbles, encodes the thermometer code and compares the code with the target.

.. code-block:: text

               +---------+ launch  +------------------------------+ i1..i127, n1..n127 +-----------+ q1..q127 +-------+
    clk_in --->|   rx    |-------->| line: 128 INV-NOR stages     |------------------->| saff_bank |--------->| logic |--> code[6:0]
    (vdd)      | (vdd)   |-------->| (vmon), clear on NOR inputs  |                    | (vdd)     |          | (vdd) |--> up, down
               |         | clear   +------------------------------+                    +-----------+          +-------+
               |         |-- strobe_root -->[ strobe: tree of 149 drivers, 128 leaves ]--strobe1..127-->^  clk_logic -->^   target[6:0]
               +---------+-- clk_logic -------------------------------------------------------------------------------^

The code is untrimmed. It rises with vmon, is lower on a slow die and counts the receiver's duty-cycle distortion, because the window runs from the rising to the falling edge of clk_in. Mapping codes to millivolts belongs to the controller.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 12 20 8 60

   * - Block
     - Source
     - Rail
     - Design
   * - rx
     - ``ip/rx.spice``
     - vdd
     - CMOS inverter receiver with buffers. clear falls soon after the rising edge and returns through a kit rppd resistor discharging a MIM capacitor, about 1.5 ns after the strobe; launch is the complement of clear
   * - line
     - ``ip/line.spice``, ``layout/line.py``
     - vmon
     - 128 stages of an inverter and a NOR2 whose wide clear PMOS sits at the rail end, each with a MOS capacitor on vmon; stage 128 is a dummy. Drawn and extracted
   * - strobe
     - ``ip/strobe.spice``
     - vdd
     - balanced tree of 149 inverting drivers with 128 equal leaves
   * - saff_bank
     - ``ip/saff.spice``, ``ip/saff_bank.spice``
     - vdd
     - 127 StrongARM sense amplifiers with 0.8 um NMOS inputs, buffered into an SR latch that holds q through precharge
   * - logic
     - ``rtl/jamb_tap_logic.sv``
     - vdd
     - majority-of-three filter, thermometer-to-Gray encoder, Gray and target registers on the rising edge of clk_logic, Gray-to-binary decode and compare after the register

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Port
     - Direction
     - Domain
     - Function
   * - clk_in
     - input
     - vdd
     - 125 MHz clock, 50% duty cycle
   * - rst_n
     - input
     - vdd
     - asynchronous reset of the logic, active low
   * - target[6:0]
     - input
     - vdd
     - static target code
   * - code[6:0]
     - output
     - vdd
     - code, 0 to 127, saturating at 127, decoded from a Gray register and settled 1.5 ns after the rising edge of clk_logic
   * - up, down
     - output
     - vdd
     - up is asserted while code < target, down while code > target, with the target as registered on the same edge; neither means hold. Settled 2.5 ns after the rising edge of clk_logic
   * - vmon
     - supply
     - 0.80 to 1.20 V
     - monitored rail, feeds the line only
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - core rail, feeds rx, strobe, saff_bank and the logic
   * - vss
     - ground
     -
     - common

Operation and timing
--------------------

The code of a cycle is the number of taps whose edge has crossed when the flip-flops sample, so it is the sampling window divided by the stage delay, at most 127. The window runs from the launch at stage 1 to the strobe leaves, plus the flip-flops' aperture, the latest crossing after the leaf that a flip-flop still registers as passed. The window is set by the core rail and does not depend on vmon, while the aperture shrinks as the tap edges get faster. The code sampled at a falling edge is registered at the next rising edge of clk_logic, so a droop that starts just after a launch reaches the code at the second rising edge after it.

The corners are typical (tt, vdd 1.20 V, 27 C), slow (ss, vdd 1.08 V, -20 C, passives wcs) and fast (ff, vdd 1.32 V, 105 C, passives bcs). Every figure below comes from the whole circuit or its blocks with the capacitance-only extractions of the drawn line, strobe tree and flip-flop bank, and rx as a schematic. Unless a section names another run, the timing, transfer, staircase and model tables come from runs on the converged solver setting (section Model): the model testbench of the clean-clone CI run of 2026-12-24 on commit 8abeeb1, and the staircase, transfer, separation and mismatch testbenches of ``make converged-runs`` (run of 2026-12-24 on the code of commit 8abeeb1, outside CI). The README's results table gives every row as CI judges it.

.. list-table:: Timing at vmon 1.00 V
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Quantity
     - Typical
     - Slow
     - Fast
     - Testbench
   * - launch to the mean strobe leaf (ns)
     - 3.9743
     - 3.9730
     - 3.9580
     - model
   * - strobe leaf skew (ps)
     - 1.00
     - 1.48
     - 0.65
     - model
   * - flip-flop aperture after the leaf (ps)
     - 78.6
     - 102.1
     - 66.9
     - model
   * - stage delay (ps)
     - 69.779
     - 94.430
     - 50.767
     - model
   * - smallest strobe-to-clear gap over the staircase, 0.80 to 1.20 V (ns)
     - 1.4637
     - 1.4868
     - 1.5444
     - staircase
   * - rising edges from a 50 mV droop to a settled code
     - 1
     - 1
     - 1
     - staircase

Transfer
--------

Code against vmon at each corner. The model column comes from the model of the section below, fitted at the same corner. The tap-crossing column counts each tap's crossing time from one long launch of rx and the extracted line against the leaf window plus the flip-flop aperture bisected at that rail (``transfer``, ``make converged-runs``). The whole-core column is one normal cycle of rx, the extracted line, strobe tree and flip-flop bank, read through the logic's encoding (``model``, CI), and the staircase column is the code registered by the logic in d_cosim (``staircase``, ``make converged-runs``), where the rail visits that level. All of them ran on the converged setting. Every figure is from transistors on the extracted line except the model's.

.. list-table:: Code at typical (tt, vdd 1.20 V, 27 C)
   :header-rows: 1
   :widths: 16 16 22 18 28

   * - vmon (V)
     - model
     - tap crossings
     - whole core
     - staircase
   * - 0.80
     - 30
     -
     - 30
     - 30
   * - 0.85
     - 36
     - 36
     - 36
     - 36
   * - 0.875
     - 40
     - 40
     -
     -
   * - 0.90
     - 43
     - 43
     -
     -
   * - 0.95
     - 51
     - 51
     - 51
     - 51
   * - 1.00
     - 58
     - 58
     -
     - 58 / 58
   * - 1.05
     - 65
     - 66
     - 65
     - 65 / 65
   * - 1.10
     - 73
     - 73
     -
     -
   * - 1.15
     - 81
     - 81
     -
     -
   * - 1.20
     - 89
     - 89
     - 89
     - 88

.. list-table:: Code at slow (ss, vdd 1.08 V, -20 C)
   :header-rows: 1
   :widths: 16 16 22 18 28

   * - vmon (V)
     - model
     - tap crossings
     - whole core
     - staircase
   * - 0.80
     - 18
     -
     - 18
     - 18
   * - 0.85
     - 24
     - 23
     - 23
     - 24
   * - 0.875
     - 27
     - 26
     -
     -
   * - 0.90
     - 30
     - 30
     -
     -
   * - 0.95
     - 36
     - 36
     - 36
     - 36
   * - 1.00
     - 43
     - 43
     -
     - 43 / 43
   * - 1.05
     - 50
     - 50
     - 50
     - 50 / 50
   * - 1.10
     - 57
     - 57
     -
     -
   * - 1.15
     - 65
     - 65
     -
     -
   * - 1.20
     - 72
     - 72
     - 72
     - 72

.. list-table:: Code at fast (ff, vdd 1.32 V, 105 C)
   :header-rows: 1
   :widths: 16 16 22 18 28

   * - vmon (V)
     - model
     - tap crossings
     - whole core
     - staircase
   * - 0.80
     - 48
     -
     - 48
     - 48
   * - 0.85
     - 56
     - 56
     - 56
     - 56
   * - 0.875
     - 60
     - 60
     -
     -
   * - 0.90
     - 64
     - 64
     -
     -
   * - 0.95
     - 71
     - 71
     - 71
     - 71
   * - 1.00
     - 79
     - 79
     -
     - 79 / 79
   * - 1.05
     - 87
     - 87
     - 87
     - 87 / 87
   * - 1.10
     - 95
     - 95
     -
     -
   * - 1.15
     - 103
     - 103
     -
     -
   * - 1.20
     - 111
     - 111
     - 111
     - 111


.. image:: transfer.png
   :alt: code against vmon per corner, model and transistors

The plots of this manual are drawn by ``doc/plots.py`` (``make plots``) from the logs of the model testbench of the CI run and of ``make converged-runs`` named above, and the layout pictures by ``make layout-plot``.

The widest code step from 0.85 to 1.20 V, from the tap-crossing times, is 7.491 mV at typical, 8.724 mV at slow and 6.835 mV at fast (``make converged-runs``), against the specification's 30 mV. The model's widest step below 1.00 V at typical is 7.616 mV, which meets the stretch goal of 10 mV.

Staircase and droop
-------------------

The staircase testbench runs the whole circuit from power-up through a warm-up cycle and nine cycles at 0.80, 0.85, 0.95, 1.05, 1.20, 1.05, 1.05, 1.00 and 1.00 V, with a 50 mV droop to 1.00 V starting 0.2 ns after the seventh cycle's launch. The rail steps land in the low phase through a 1 ohm source. The table comes from ``make converged-runs``; CI runs the same deck on Gear steps of at most 20 ps, which reads up to 3 LSB lower (README).

.. list-table:: Registered code of each cycle
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cycle (vmon)
     - Typical
     - Slow
     - Fast
   * - 1 (0.80 V)
     - 30
     - 18
     - 48
   * - 2 (0.85 V)
     - 36
     - 24
     - 56
   * - 3 (0.95 V)
     - 51
     - 36
     - 71
   * - 4 (1.05 V)
     - 65
     - 50
     - 87
   * - 5 (1.20 V)
     - 88
     - 72
     - 111
   * - 6 (1.05 V)
     - 65
     - 50
     - 87
   * - 7 (1.05 V, droop)
     - 58
     - 43
     - 80
   * - 8 (1.00 V)
     - 58
     - 43
     - 79
   * - 9 (1.00 V)
     - 58
     - 43
     - 79
   * - reversed pairs (specification 0)
     - 0
     - 0
     - 0
   * - wrong flags (specification 0)
     - 0
     - 0
     - 0


.. image:: staircase.png
   :alt: registered code of every staircase cycle per corner

No code pair is out of rail order, and no up, hold or down flag disagrees with the code against the target of 60 at any corner.

Model
-----

The model (``model/equations.py``) counts the taps k whose crossing time falls inside their flip-flop's window:

.. code-block:: text

    t_k(V)  = t1(V) + (k - 1) tau(V) + turn(k)
    tau(V)  = tau0 V / (V - Vt)^alpha
    t1(V)   = first_offset + first_slope tau(V)
    turn(k) = turn_ratio tau(V) for k >= 65, else 0
    W_k(V)  = W + s_k + aperture_offset + aperture_slope tau(V)
    code(V) = number of k in 1..127 with t_k(V) <= W_k(V)

The model testbench (``model/model_bench.py``) fits it at each corner from block simulations at that corner: one long launch of rx and the extracted line with tap loads at 0.80, 1.00 and 1.20 V (only the devices of each idle flip-flop that touch its taps) gives tau, t1 and the turn at each rail, from a straight-line fit of the crossing times against k; a bisection of one flip-flop's aperture with the recorded leaf and tap edges gives the aperture at the same rails; and the whole-core cycles give the window W and each leaf's offset s_k. It then compares the model's code with the whole core at the five staircase levels. Launches and whole-core cycles take trapezoidal steps of at most 5 ps, the converged setting of the paragraph after the tables.

.. list-table:: Fitted parameters
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Typical
     - Slow
     - Fast
   * - tau0 (ps)
     - 20.6299
     - 20.3420
     - 20.7827
   * - Vt (V)
     - 0.4695
     - 0.5430
     - 0.3790
   * - alpha
     - 1.9223
     - 1.9604
     - 1.8746
   * - first_offset (ps)
     - 38.44
     - 65.83
     - 24.58
   * - first_slope
     - 0.0547
     - 0.0479
     - 0.0609
   * - turn_ratio
     - 0.0165
     - 0.0170
     - 0.0146
   * - W (ns)
     - 3.9743
     - 3.9730
     - 3.9580
   * - spread of s_k (ps)
     - 1.00
     - 1.48
     - 0.65
   * - aperture_offset (ps)
     - 30.18
     - 52.30
     - 21.11
   * - aperture_slope
     - 0.6883
     - 0.5037
     - 0.9230

.. list-table:: Model against the whole core at the staircase levels (model / whole core)
   :header-rows: 1
   :widths: 40 20 20 20

   * - vmon (V)
     - Typical
     - Slow
     - Fast
   * - 0.80
     - 30 / 30
     - 18 / 18
     - 48 / 48
   * - 0.85
     - 36 / 36
     - 24 / 23
     - 56 / 56
   * - 0.95
     - 51 / 51
     - 36 / 36
     - 71 / 71
   * - 1.05
     - 65 / 65
     - 50 / 50
     - 87 / 87
   * - 1.20
     - 89 / 89
     - 72 / 72
     - 111 / 111
   * - worst error (LSB, specification 2)
     - 0
     - 1
     - 0


The model testbench runs its launches and its whole-core cycles with trapezoidal steps of at most 5 ps, and its aperture runs with trapezoidal steps of 5 ps. Run again with steps of at most 2.5 ps, fourteen of the fifteen whole-core cycles of the table above read the same code and one read 1 LSB more, 66 against 65 at 1.05 V typical (``make model-halving``, run of 2026-12-24 on commit 8abeeb1), so the model is fitted to, and compared with, transistor runs whose step error is at most 1 LSB. CI runs the staircase, transfer, separation and mismatch testbenches with Gear steps of at most 20 ps, which cost 2.4 times less. That setting reads every stage about 4% slow at the top of the range (47.14 against 45.27 ps at 1.20 V typical in one launch), so those testbenches' codes read up to 3 LSB low there in CI; their rows, which judge step widths, differences of codes, spans, order and flags, hold on both settings. The codes of the timing, transfer, staircase and model tables come from the converged setting, those testbenches' from ``make converged-runs``; the sections on power and the continuous ramp name their runs on Gear. A whole-core run of three cycles at a steady 1.20 V read 91 in each (Gear, 20 ps, run of 2026-12-23 outside CI), so a cycle's code does not depend on the cycle before it.

Temperature
-----------

Stage delay of the extracted line with its tap loads at typical process and vdd 1.20 V, at both ends of the temperature range, from short launches in the model testbench on the converged setting (``make model-extras``, run of 2026-12-25 on commit 4cf5b62, outside CI, the 27 C column from the same run's fit). The code moves inversely with the stage delay. The window was not simulated at the temperature ends.

.. list-table:: Stage delay (ps) at typical process
   :header-rows: 1
   :widths: 25 25 25 25

   * - vmon (V)
     - -20 C
     - 27 C
     - 105 C
   * - 0.80
     - 151.208
     - 138.634
     - 119.761
   * - 1.00
     - 71.291
     - 69.779
     - 66.886
   * - 1.20
     - 44.830
     - 45.273
     - 45.688


From 0.80 to 1.00 V the stage is faster hot than cold. At 1.20 V it is 2% slower hot than cold, so the temperature coefficient of the code changes sign just below the top of the range. The slow and fast corners carry their own temperatures (-20 C and 105 C) in the tables above.

Mismatch
--------

Twenty fixed-seed launches of rx and the extracted line with tap loads at 1.00 V and typical, each counting the taps past mid-rail when strobe_root rises, span 1 LSB (specification: 3 LSB at most). The counts have a sigma of 0.489 LSB, and tap 40's launch-to-crossing time a sigma of 7.991 ps (``make converged-runs``, run named in section Operation and timing). The model testbench's four short mismatch launches give a stage-delay sigma of 1.300 ps (``make model-extras``, same run as the temperature table). With independent stages that predicts 8.2 ps at tap 40, near the 7.991 ps measured, and 0.142 LSB at the code. The counts' larger sigma comes from whole taps, because the 20 counts take two neighbouring values.

Duty cycle
----------

The window is the high phase of clk_in, so the code counts its duty cycle. One percent of duty cycle moves the falling edge by 80 ps, and the model gives the sensitivity as 80 ps over the stage delay:

.. list-table:: Code change per percent of duty cycle (LSB, model)
   :header-rows: 1
   :widths: 25 25 25 25

   * - vmon (V)
     - Typical
     - Slow
     - Fast
   * - 0.80
     - 0.577
     - 0.343
     - 0.951
   * - 0.85
     - 0.712
     - 0.457
     - 1.104
   * - 0.875
     - 0.782
     - 0.518
     - 1.182
   * - 0.90
     - 0.853
     - 0.580
     - 1.260
   * - 0.95
     - 0.998
     - 0.711
     - 1.417
   * - 1.00
     - 1.146
     - 0.847
     - 1.576
   * - 1.05
     - 1.298
     - 0.989
     - 1.735
   * - 1.10
     - 1.453
     - 1.135
     - 1.895
   * - 1.15
     - 1.609
     - 1.285
     - 2.056
   * - 1.20
     - 1.767
     - 1.438
     - 2.216


A whole-circuit check at typical on the converged setting (``BENCH_NUMERICS=converged make duty-cycle``, run of 2026-12-25 on commit 4cf5b62, outside CI: one whole-core cycle at each duty cycle and rail, read through the logic's encoding) gives 0.70, 1.20 and 1.70 LSB per percent, within 0.07 LSB per percent of the model's 0.712, 1.146 and 1.767:

.. list-table:: Whole-core code against clk_in's duty cycle at typical
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - vmon (V)
     - 45%
     - 50%
     - 55%
     - LSB per percent (least squares)
   * - 0.85
     - 33
     - 36
     - 40
     - 0.70
   * - 1.00
     - 52
     - 58
     - 64
     - 1.20
   * - 1.20
     - 80
     - 89
     - 97
     - 1.70

A clock source with 45/55 distortion therefore moves the code by about 6 LSB at 1.00 V and 9 LSB at 1.20 V, which the controller sees as a change of rail.

Jitter estimate
---------------

ngspice has no periodic noise analysis, and its devices are silent in transient, so the jitter below is an estimate: the noise at a switching node from ``.noise`` with the node held at mid-rail (100 kHz to 1 THz), divided by the slew of that node in the launch at 1.00 V. The stage uses the schematic stage with its next stage and two idle flip-flops as loads, the receiver its first inverter's output with the 50 ohm source. The code's jitter adds the stages below the edge and both edges of the receiver independently.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Estimate at vmon 1.00 V
     - Typical
     - Slow
     - Fast
   * - one stage (fs rms)
     - 102.96
     - 137.18
     - 89.81
   * - receiver, each edge (fs rms)
     - 41.44
     - 48.51
     - 56.79
   * - code (LSB rms)
     - 0.0113
     - 0.0096
     - 0.0158

The strobe tree's and the launch buffers' own noise is not included.

Power
-----

Average supply power over the cycle after reset of the whole circuit at typical, vmon 1.00 V and vdd 1.20 V, with the logic as the routed netlist of kit cells and the line, strobe tree and bank extracted (``power``, Gear steps of at most 20 ps, clean-clone CI run of 2026-12-24 on commit 8abeeb1):

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Figure
     - Typical
   * - core rail, rx, strobe tree, flip-flops and logic (mW)
     - 1.46539
   * - monitored rail, the line (mW)
     - 0.246953
   * - total (mW, specification 3 mW at most)
     - 1.71234
   * - peak current from vmon, when clear falls (mA)
     - 15.3608
   * - charge from vmon a cycle (pC)
     - 1.97063

The vmon rail of a regulator must hold the peak at the clear release with its own decoupling. The drawn line carries a 5.05/0.75 um MOS capacitor on vmon at every stage.

Logic
-----

The logic takes the 127 decisions at the falling edge and fills single bubbles with a majority of three over each tap and its neighbours (tap 0 passed and tap 128 not reached are implied). A thermometer-to-Gray encoder follows, in which every filtered tap feeds exactly one Gray bit: bit b is the OR of the windows filtered[(4m+1) 2^b] and not filtered[(4m+3) 2^b] over m, so tap k feeds the bit of its lowest set index bit (tap 64 alone makes bit 6, and every odd tap feeds bit 0). Seven Gray flip-flops and seven flip-flops that hold the target take the rising edge of clk_logic and are cleared by rst_n. code is the Gray register turned to binary by balanced XOR trees of at most three levels, and up and down compare it with the held target. Nothing else is registered, so the droop still reaches the code at the second rising edge.

A boundary tap whose flip-flop decides late can settle close to the register edge. Because such a tap moves only its own Gray bit, the register takes the code on one side of the tap or the other, and two adjacent late taps give a code between their two end states. A binary encoder (a one-hot edge into seven OR trees) spread one late tap over several code bits on paths of unequal delay and registered codes up to 94 LSB off (``doc/failures.rst``).

In reset the code and the held target are both 0, so up and down are low. With the monitored rail dead every tap reads not reached, and the code reads 0 with up asserted for any target above 0.

The logic goes through the kit's stock OpenROAD flow (``syn/flow.sh``, ``syn/config.mk``) with the slow and fast Liberty corners and a 5% derate, with q taken as arriving 4.9 ns after clk_logic with a 0.25 ns edge, from the latest strobe leaf at slow and vmon 0.80 V (4.399 ns after clk_logic) and the bank's decision into the heaviest q load of the routed logic (451 ps). The figures below come from the clean-clone CI run of 2026-12-24 on commit 0222bf4. The SDC requires code within 1.5 ns and the flags within 2.5 ns of the rising edge at the clk_logic pin, including the clock tree. Synthesis would fold the Gray decode into a chain of six XOR gates, so each XOR of the decode is a kept cell, and the compare decodes the register on its own so that it loads no output net. The ports are not buffered and the clock tree is built of buf_16 cells, 0.26 ns from clk_logic to the registers at the slow corner. Outputs may change more than once before they settle, so a controller samples them on the next rising edge of clk_logic. Testbenches read them 3.0 ns after the rising edge of clk_in, about 2.8 ns after clk_logic.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Testbench
   * - worst setup slack, slow and fast corners, 5% derate (ns)
     - 0.083
     - logic_flow
   * - worst hold slack, slow and fast corners, 5% derate (ns)
     - 0.162
     - logic_flow
   * - detailed-route violations
     - 0
     - logic_flow
   * - clk_logic to code settled, slow Liberty, 5% derate, OpenSTA (ns)
     - 1.417
     - late_tap
   * - clk_logic to up and down settled, slow Liberty, 5% derate, OpenSTA (ns)
     - 2.294
     - late_tap
   * - clk_logic to the last code change seen at gate level, slow and fast Liberty (ns)
     - 1.337, 0.579
     - late_tap
   * - clk_logic to the last flag change seen at gate level, slow and fast Liberty (ns)
     - 2.172, 0.930
     - late_tap
   * - codes more than 1 LSB from both end states while taps settle late, of 437184 reads
     - 0
     - late_tap
   * - reads at which up or down disagree with the code and the held target
     - 0
     - late_tap
   * - failed checks of the self-checking testbench
     - 0
     - logic_bench
   * - outputs unknown after reset
     - 0
     - logic_reset

The late-tap testbench (``benches/late_tap.py``, ``tests/logic/late_tap.sv``) simulates the routed netlist in Icarus with the delays that OpenSTA writes from the flow's SPEF, once at the kit's slow and once at its fast Liberty. The kit's cell models keep every delay at zero for their edge- and state-dependent paths, so ``syn/plain_cell_models.py`` writes a copy with one plain path for each input and output into ``build/gatesim``, and the SDF takes the largest delay of each pin pair's conditions. For every k from 1 to 127 and both directions, taps 1 to k-1 are passed and q[k] flips at times from 4.70 to 9.00 ns after a rising edge of clk_logic in 20 ps steps, past the next register edge. The same is done for taps k and k+1 flipping 20 ps apart. The outputs are read 2.8 ns after the next two rising edges. The testbench fails when a clock-to-output or q-to-register delay is zero, when an arc of a cell has no annotated delay, when a sweep does not cross the register edge or when a record is missing. The boundary sweep (``make boundary-sweep``, outside CI) found the boundary tap's q settled about 6.5 ns after the rising edge of clk_in at the slow corner and 0.80 V, inside that window.

The self-checking testbench (``tests/logic/logic_bench.sv``) compares the outputs with a reference model written as a loop over the majority votes, for every thermometer code against every target, a single bubble at every position on both sides of the edge of every code, all zeros, all ones, seeded patterns of separated bubbles and resets in both clock phases, with the target changed in the low phase. Any output move away from a rising edge or the assertion of reset fails. Two bubbles next to each other leave two edges after the filter, and each edge then feeds its Gray windows, so the code is not the highest passed tap; the testbench does not drive such patterns.

Layout
------

The line is drawn by ``layout/line.py`` (gdstk) as 128 units of 7.20 um pitch in two rows of 64, back to back about a shared vmon rail, the second row turned so that the edge hops one row height from stage 64 to stage 65. The array is 460.8 um by 13.2 um. It has no DRC error in the kit's KLayout deck (antenna and density rules not run), and its LVS matches (898 devices). On the extraction the turn is the widest stage, 1.175% above the mean at typical, 1.435% at slow and 2.189% at fast (``signoff/line.toml``).

.. image:: line_layout.png
   :alt: drawn line

The strobe tree is drawn by ``layout/strobe.py`` over the bank, with its 147 drivers in a band of 7.80 um beyond each row of flip-flop cells and its wires on Metal3 and Metal4, every branch split at its midpoint. It has no DRC error and its LVS matches (294 devices, ``signoff/strobe.toml``). Its extracted wiring is 436 fF, of which the two row nets carry 50 fF each, the 16 group nets 11 fF each and the 128 leaf stubs 0.8 fF each. On the extracted bank the leaves lie within 1.557 ps of each other at slow, 0.999 ps at typical and 0.649 ps at fast, and the tree's insertion from strobe_root is 263 ps at slow (``leaf_skew``, CI run that the README names).

The flip-flop bank is drawn by ``layout/saff_bank.py`` as two rows of 64 cells of 7.2 by 9.12 um, one row on each side of the line with every flip-flop over its own stage's taps, and the dummy of leaf 128 at the end of the second row with its inputs tied off. Each cell holds the 24 devices of ``ip/saff.spice``. The sense amplifier, the set and reset inverters and the q driver sit between the vss and vdd rails, and the set_bar inverter and the keeper in a band beyond the vdd rail. set_b runs on Metal3 and reset_b on Metal2, 0.9 um apart, to keep the latch's outputs light. The bank and the single flip-flop have no DRC error and match in LVS (``signoff/saff_bank.toml``). The extraction puts 1.67 fF of wiring on set_b, 1.79 fF on reset_b and about 0.35 fF on each tap. The merged core has no DRC error in the kit's deck without its density rules, which belong to the chip's fill, and the kit's antenna deck finds no item on the line, the tree or the bank (``make antenna``). The core is 467.4 by 47.15 um (22038 um²). The routed logic holds 503 cells of 5541 um² in a die of 168.7 by 168.7 um (32% of its core used).

.. image:: core_layout.png
   :alt: drawn core

Continuous ramp
---------------

``make ramp`` drives vmon through the whole circuit at typical from 0.80 to 1.20 V at 10 mV a cycle, with the logic in d_cosim and the rail through its 1 ohm source. The ramp is split into four segments of ten cycles run side by side, each after one warm-up cycle held at its start voltage, so the segments join without a gap (run of 2026-12-23 outside CI, 40 min wall and 109 min of CPU time while other runs shared the machine, on Gear steps of at most 20 ps and the design of that day; not run again on the converged setting, which would cost about 2.4 times as much). Every one of the 40 cycles raised the code by 1 or 2 LSB, with no reversal, including across the joins:

.. list-table:: Registered code of each ramp cycle, vmon at launch 0.80 V + 10 mV per cycle
   :header-rows: 1
   :widths: 30 70

   * - Cycles (vmon at launch)
     - Codes
   * - 1 to 10 (0.80 to 0.89 V)
     - 32 33 34 36 37 38 40 41 42 44
   * - 11 to 20 (0.90 to 0.99 V)
     - 45 47 48 50 51 53 55 56 58 59
   * - 21 to 30 (1.00 to 1.09 V)
     - 61 62 64 66 67 69 70 72 74 75
   * - 31 to 40 (1.10 to 1.19 V)
     - 77 78 80 82 83 85 86 88 90 91

The rail is about 5 mV higher at the strobe than at the launch. The slow and fast corners were not run.

Unmet and open items
--------------------

Every binding row of the specification is met at every corner it names, with the line, the strobe tree and the flip-flop bank extracted (``SIGNOFF PASS`` for ``signoff/jamb_tap.toml``, ``signoff/line.toml`` and ``signoff/strobe.toml`` in the CI run that the README names). ``signoff/pending`` holds the items that are not met, each with its figure and three recorded attempts: the bank's own decision row (451.2 ps at slow on the extraction with the heaviest routed q load, against 300 ps) and the flip-flop's static boundary case, in which the flip-flop's systematic offset exceeds the case's 10 mV at 20 of the 21 crossings.

CI's clean-clone run took 182.7 CPU-minutes against the 150 it allows (commit 206bcb6), because the model testbench runs on the converged setting (``ci_cpu_budget`` in ``signoff/pending``, README section CPU time).

Not done yet: rx is not drawn, so the macro's layout is not complete. The extractions are capacitance only, so rail resistance is covered by hand sizing (5.5 mV on vmon at the peak current). The slow and fast corners were not run on the continuous ramp or the duty-cycle check, and the continuous ramp comes from a run on Gear steps of at most 20 ps that was not repeated on the converged setting. The jitter figures are estimates from ``.noise``.
