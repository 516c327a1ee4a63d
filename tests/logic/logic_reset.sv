`timescale 1ps / 1ps

module logic_reset;

    localparam int PERIOD = 8000;

    // every input starts unknown
    logic         clk_logic;
    logic         rst_n;
    logic [127:1] q;
    logic [6:0]   target;
    logic [6:0]   code;
    logic         up;
    logic         down;

    jamb_tap_logic dut (.*);

    logic [8:0] outputs_now;
    assign outputs_now = {code, up, down};

    logic [8:0] unknown = '0;
    int instants = 0;
    int unknown_before = 0;
    int seed = 5;

    task automatic look(input string when);
        instants++;
        for (int index = 0; index < 9; index++)
            if (outputs_now[index] === 1'bx || outputs_now[index] === 1'bz)
                unknown[index] = 1'b1;
        if ($isunknown(outputs_now))
            $display("unknown output after reset, %s: code %b up %b down %b (at %0t ps)", when, code, up, down, $time);
    endtask

    task automatic randomize_inputs;
        for (int k = 1; k <= 127; k++)
            q[k] = $random(seed);
        target = $random(seed);
    endtask

    initial begin
        #(PERIOD / 4);
        for (int index = 0; index < 9; index++)
            unknown_before += $isunknown(outputs_now[index]);
        $display("before reset, %0d of 9 output bits are unknown", unknown_before);

        // reset with the clock, q and target still unknown
        rst_n = 1'b0;
        #1;
        look("at once, clock and inputs unknown");
        #(PERIOD / 8);
        look("clock and inputs unknown");

        // the clock starts in reset, inputs still unknown
        clk_logic = 1'b0;
        #(PERIOD / 2);
        look("clock low, inputs unknown");
        clk_logic = 1'b1;
        #1;
        look("first rising edge in reset, inputs unknown");
        #(PERIOD / 2 - 1);
        clk_logic = 1'b0;

        // random inputs, more rising edges in reset
        for (int edge_count = 2; edge_count <= 4; edge_count++) begin
            #(PERIOD / 8);
            randomize_inputs();
            #(PERIOD / 2 - PERIOD / 8);
            clk_logic = 1'b1;
            #1;
            look($sformatf("rising edge %0d in reset, random inputs", edge_count));
            #(PERIOD / 2 - 1);
            clk_logic = 1'b0;
            #1;
            look($sformatf("falling edge %0d in reset", edge_count));
        end

        // the clock goes unknown in reset
        #(PERIOD / 4);
        clk_logic = 1'bx;
        #1;
        look("clock unknown in reset");
        #(PERIOD / 4);
        clk_logic = 1'b0;

        // release before an edge, then the first edges on known inputs
        #(PERIOD / 4);
        randomize_inputs();
        rst_n = 1'b1;
        #1;
        look("after release, before an edge");
        for (int edge_count = 1; edge_count <= 2; edge_count++) begin
            #(PERIOD / 4);
            clk_logic = 1'b1;
            #1;
            look($sformatf("rising edge %0d after release, random inputs", edge_count));
            #(PERIOD / 2 - 1);
            clk_logic = 1'b0;
            randomize_inputs();
        end

        $display("instants_checked = %0d", instants);
        $display("unknown_outputs = %0d", instants > 0 ? $countones(unknown) : 9);
        $finish;
    end

endmodule
