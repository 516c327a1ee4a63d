`timescale 1ps / 1ps

module late_tap;

    localparam int PERIOD = 8000;
    // the staircase reads its outputs 3.0 ns after clk_in rises, and clk_logic rises about 0.2 ns after clk_in
    localparam int READ_DELAY = 2800;
    localparam int FIRST_T = 4700;
    localparam int LAST_T = 9000;
    localparam int STEP = 20;
    localparam int PAIR_OFFSET = 20;

    // Taps and target change just after a read, and the first point of each k waits one more cycle,
    // so the encoder has settled from the change before the swept flip.
    localparam int STEADY_AT = READ_DELAY + 100;
    localparam int RESET_CYCLES = 3;

    localparam int SINGLE = 0;
    localparam int PAIR = 1;
    localparam int RISE = 0;
    localparam int FALL = 1;

    logic         clk_logic = 1'b0;
    logic         rst_n = 1'b0;
    logic [127:1] q = '0;
    logic [6:0]   target = 7'd1;
    wire  [6:0]   code;
    wire          up;
    wire          down;

    jamb_tap_logic dut (.*);

    // REGISTERS and register_inputs, the D pins of the netlist's flip-flops
    `include "register_inputs.svh"

    // rising edges at every multiple of the period
    initial begin
        #(PERIOD / 2);
        forever begin
            #(PERIOD / 2) clk_logic = 1'b1;
            #(PERIOD / 2) clk_logic = 1'b0;
        end
    end

    // the target the register took at the last edge
    logic [6:0] held_target;
    always @(posedge clk_logic)
        held_target <= target;

    // first and last changes of the code and of the flags since the last edge
    longint first_code_change = -1;
    longint last_code_change = -1;
    longint first_flag_change = -1;
    longint last_flag_change = -1;
    int late_changes = 0;

    function automatic longint last_edge();
        return $time / PERIOD * PERIOD;
    endfunction

    always @(code) begin
        if (first_code_change < last_edge())
            first_code_change = $time;
        last_code_change = $time;
        if ($time - last_edge() > READ_DELAY)
            late_changes++;
    end

    always @(up or down) begin
        if (first_flag_change < last_edge())
            first_flag_change = $time;
        last_flag_change = $time;
        if ($time - last_edge() > READ_DELAY)
            late_changes++;
    end

    // first and last changes at the register inputs since the last flip
    longint flip_time = 0;
    longint first_register_change = -1;
    longint last_register_change = -1;

    always @(register_inputs) begin
        if (first_register_change < flip_time)
            first_register_change = $time;
        last_register_change = $time;
    end

    int records;
    int reads = 0;
    string names [2] = '{"single", "pair"};
    string directions [2] = '{"rise", "fall"};

    task automatic wait_until(input longint at);
        if (at < $time)
            $fatal(1, "schedule runs backwards at %0t ps", $time);
        #(at - $time);
    endtask

    // taps 1 to count passed, the rest not reached
    function automatic logic [127:1] passed(input int count);
        logic [127:1] taps;
        for (int k = 1; k <= 127; k++)
            taps[k] = k <= count;
        return taps;
    endfunction

    // Delays are written as first:last after the edge or the flip. Only single flips are timed to the
    // register inputs, as a pair's two flips lie too close together to tell their changes apart.
    task automatic read(input int kind, input int k, input int direction, input int t, input int edge_number,
                        input int old_state, input int new_state, input longint at);
        string point_name;
        string clock_to_code;
        string clock_to_flags;
        string q_to_register;

        clock_to_code = "-";
        if (last_code_change >= at)
            clock_to_code = $sformatf("%0d:%0d", first_code_change - at, last_code_change - at);
        clock_to_flags = "-";
        if (last_flag_change >= at)
            clock_to_flags = $sformatf("%0d:%0d", first_flag_change - at, last_flag_change - at);
        q_to_register = "-";
        if (kind == SINGLE && edge_number == 2 && last_register_change >= flip_time)
            q_to_register = $sformatf("%0d:%0d", first_register_change - flip_time, last_register_change - flip_time);
        point_name = $sformatf("%s %s k=%0d t=%0d edge=%0d before=%0d after=%0d", names[kind], directions[direction],
                               k, t, edge_number, old_state, new_state);
        $fdisplay(records, "read %s target=%0d code=%0d up=%0d down=%0d clock_to_code=%s clock_to_flags=%s q_to_register=%s",
                  point_name, held_target, code, up, down, clock_to_code, clock_to_flags, q_to_register);
        reads++;
    endtask

    // flip after edge0, read after the next two edges
    task automatic point(input int kind, input int k, input int direction, input int t, inout longint edge0);
        int low;
        int high;
        bit level;

        low = k - 1;
        high = kind == PAIR ? k + 1 : k;
        level = direction == RISE;

        wait_until(edge0 + t);
        flip_time = $time;
        q[k] = level;
        if (kind == PAIR) begin
            #(PAIR_OFFSET);
            q[k + 1] = level;
        end

        wait_until(edge0 + PERIOD + READ_DELAY);
        read(kind, k, direction, t, 1, level ? low : high, level ? high : low, edge0 + PERIOD);
        wait_until(edge0 + 2 * PERIOD + READ_DELAY);
        read(kind, k, direction, t, 2, level ? low : high, level ? high : low, edge0 + 2 * PERIOD);
        edge0 += 2 * PERIOD;
    endtask

    initial begin
        string sdf;
        string path;
        longint edge0;

        if (!$value$plusargs("sdf=%s", sdf))
            $fatal(1, "no +sdf=FILE");
        if (!$value$plusargs("records=%s", path))
            $fatal(1, "no +records=FILE");
        $sdf_annotate(sdf, dut);
        records = $fopen(path, "w");
        if (records == 0)
            $fatal(1, "can't write %s", path);

        #(RESET_CYCLES * PERIOD + PERIOD / 2) rst_n = 1'b1;
        edge0 = (RESET_CYCLES + 1) * PERIOD;

        // the falling point at each t returns the taps to the rising point's start
        for (int kind = SINGLE; kind <= PAIR; kind++) begin
            for (int k = 1; k <= (kind == PAIR ? 126 : 127); k++) begin
                wait_until(edge0 + STEADY_AT);
                q = passed(k - 1);
                target = k[6:0];
                edge0 += PERIOD;
                for (int t = FIRST_T; t <= LAST_T; t += STEP) begin
                    point(kind, k, RISE, t, edge0);
                    point(kind, k, FALL, t, edge0);
                end
            end
        end

        $fdisplay(records, "end reads=%0d late_output_changes=%0d", reads, late_changes);
        $fclose(records);
        $finish;
    end

endmodule
