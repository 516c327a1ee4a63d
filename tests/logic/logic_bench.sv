`timescale 1ps / 1ps

module logic_bench;

    localparam int PERIOD = 8000;
    localparam int SHOWN = 20;

    logic         clk_logic = 1'b0;
    logic         rst_n = 1'b1;
    logic [127:1] q = '0;
    logic [6:0]   target = '0;
    logic [6:0]   code;
    logic         up;
    logic         down;

    jamb_tap_logic dut (.*);

    int checks = 0;
    int failures = 0;

    // expected outputs, as the register should hold them now
    logic [6:0] held_code = '0;
    logic       held_up = 1'b0;
    logic       held_down = 1'b0;

    // reference: fill single bubbles by majority, then take the highest tap still passed
    logic [127:1] last_decisions = 'x;
    int           last_highest;
    bit           last_clean;

    task automatic filter_and_find(input logic [127:1] decisions);
        bit [128:0] taps;
        bit [128:0] kept;
        bit [128:0] one;

        taps = {1'b0, decisions, 1'b1};
        kept = taps;
        for (int k = 1; k <= 127; k++)
            kept[k] = taps[k - 1] + taps[k] + taps[k + 1] >= 2;

        last_highest = 0;
        for (int k = 127; k >= 1; k--)
            if (kept[k]) begin
                last_highest = k;
                break;
            end

        // a pattern with a second edge after filtering lies outside this model
        one = 1;
        last_clean = kept == (one << (last_highest + 1)) - one;
        last_decisions = decisions;
    endtask

    task automatic reference(input logic [127:1] decisions, input logic [6:0] goal,
                             output logic [6:0] expected_code, output logic expected_up,
                             output logic expected_down, output bit clean);
        int difference;

        if (decisions !== last_decisions)
            filter_and_find(decisions);
        clean = last_clean;

        difference = int'(goal) - last_highest;
        expected_code = last_highest[6:0];
        expected_up = difference > 0;
        expected_down = difference < 0;
    endtask

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("failed check: %s (at %0t ps)", what, $time);
    endtask

    task automatic check(input string what, input string when);
        checks++;
        if (code !== held_code || up !== held_up || down !== held_down)
            fail($sformatf("%s, %s: code %0d up %b down %b, expected code %0d up %b down %b",
                           what, when, code, up, down, held_code, held_up, held_down));
    endtask

    // any output move must fall on a rising clock edge or on the assertion of reset
    time last_rise = -1;
    time last_reset = -1;
    bit  watching = 0;
    int  moves = 0;

    always @(posedge clk_logic) last_rise = $time;
    always @(negedge rst_n) last_reset = $time;

    always @(code or up or down)
        if (watching) begin
            moves++;
            checks++;
            if ($time != last_rise && $time != last_reset)
                fail($sformatf("outputs moved to code %0d up %b down %b away from a clock edge or reset",
                               code, up, down));
        end

    // one cycle, with inputs changed early in the low phase and taken on the rising edge
    task automatic cycle(input logic [127:1] decisions, input logic [6:0] goal, input string what);
        logic [6:0] expected_code;
        logic       expected_up;
        logic       expected_down;
        bit         clean;

        #(PERIOD / 16);
        q = decisions;
        target = goal;
        reference(decisions, goal, expected_code, expected_up, expected_down, clean);
        checks++;
        if (!clean)
            fail($sformatf("%s: stimulus leaves two edges after filtering", what));

        #(PERIOD / 2 - PERIOD / 16 - PERIOD / 16);
        check(what, "last result held before the edge");

        #(PERIOD / 16);
        clk_logic = 1'b1;
        if (rst_n) begin
            held_code = expected_code;
            held_up = expected_up;
            held_down = expected_down;
        end
        #1;
        check(what, "just after the edge");

        #(PERIOD / 2 - 2);
        check(what, "held through the high phase");
        #1;
        clk_logic = 1'b0;
    endtask

    function automatic logic [127:1] thermometer(input int passed);
        logic [127:1] decisions;
        for (int k = 1; k <= 127; k++)
            decisions[k] = k <= passed;
        return decisions;
    endfunction

    // rst_n falls at an offset into a running cycle and rises at the same offset three cycles later
    task automatic reset_during(input int passed, input logic [6:0] goal, input int offset, input string what);
        cycle(thermometer(passed), goal, $sformatf("%s, before reset", what));
        if (held_code == 7'd0 && !held_up && !held_down)
            fail($sformatf("%s: outputs expected at zero before reset, so the reset is not shown", what));

        fork
            cycle(thermometer(passed), goal, $sformatf("%s, cycle in which rst_n falls", what));
            begin
                #offset;
                rst_n = 1'b0;
                held_code = '0;
                held_up = 1'b0;
                held_down = 1'b0;
                #1;
                check(what, "at once after rst_n falls");
            end
        join

        cycle(thermometer(passed), goal, $sformatf("%s, rising edge in reset", what));
        cycle(thermometer(passed / 2), goal ^ 7'h55, $sformatf("%s, second rising edge in reset", what));

        fork
            cycle(thermometer(passed), goal, $sformatf("%s, cycle in which rst_n rises", what));
            begin
                #offset;
                rst_n = 1'b1;
                #1;
                check(what, "at once after rst_n rises");
            end
        join

        cycle(thermometer(passed / 2), goal, $sformatf("%s, second cycle after release", what));
    endtask

    logic [127:1] decisions;
    int seed = 17;

    initial begin
        // power-up reset
        #(PERIOD / 4);
        rst_n = 1'b0;
        watching = 1;
        #(PERIOD / 4);
        check("power-up", "in reset");
        #(PERIOD / 2);
        rst_n = 1'b1;
        #(PERIOD / 2);

        cycle('0, 7'd0, "all zeros, target 0");
        cycle('0, 7'd1, "all zeros, target 1");
        cycle('1, 7'd127, "all ones, target 127");
        cycle('1, 7'd126, "all ones, target 126");

        // every thermometer code against every target
        for (int passed = 0; passed <= 127; passed++)
            for (int goal = 0; goal <= 127; goal++)
                cycle(thermometer(passed), goal[6:0], $sformatf("thermometer %0d, target %0d", passed, goal));

        // one flipped decision at every position, for every code
        for (int passed = 0; passed <= 127; passed++)
            for (int position = 1; position <= 127; position++) begin
                decisions = thermometer(passed);
                decisions[position] = ~decisions[position];
                cycle(decisions, 7'((passed * 37 + position * 11) % 128),
                      $sformatf("thermometer %0d, decision %0d flipped", passed, position));
            end

        // several flips at least four taps apart
        for (int trial = 0; trial < 2000; trial++) begin
            int passed;
            int position;
            passed = {$random(seed)} % 128;
            decisions = thermometer(passed);
            position = 1 + {$random(seed)} % 4;
            while (position <= 127) begin
                if ({$random(seed)} % 2)
                    decisions[position] = ~decisions[position];
                position += 4 + {$random(seed)} % 6;
            end
            cycle(decisions, 7'({$random(seed)} % 128), $sformatf("trial %0d, thermometer %0d with several flips", trial, passed));
        end

        // asynchronous reset, in the low and high phases, with up and with down set
        reset_during(100, 7'd50, PERIOD / 32, "reset in the low phase before new inputs, down set");
        reset_during(20, 7'd90, PERIOD / 4, "reset in the low phase, up set");
        reset_during(127, 7'd0, PERIOD / 2 + PERIOD / 8, "reset in the high phase, down set");
        reset_during(5, 7'd127, PERIOD - PERIOD / 8, "reset late in the high phase, up set");
        cycle(thermometer(64), 7'd64, "hold after reset");

        watching = 0;
        if (moves == 0)
            fail("the outputs never moved");
        if (checks == 0)
            fail("no checks were made");
        if (failures > SHOWN)
            $display("%0d more failed checks not shown", failures - SHOWN);
        $display("output_moves = %0d", moves);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
