`timescale 1ps / 1ps

module jamb_tap_logic (
    input  logic         clk_logic,
    input  logic         rst_n,
    input  logic [127:1] q,
    input  logic [6:0]   target,
    output logic [6:0]   code,
    output logic         up,
    output logic         down
);

    // taps 0 and 128 are implied passed and not reached
    logic [128:0] taps;
    assign taps = {1'b0, q, 1'b1};

    // majority of three removes single bubbles
    logic [128:0] filtered;
    assign filtered[0]   = 1'b1;
    assign filtered[128] = 1'b0;
    for (genvar k = 1; k < 128; k++) begin : g_filter
        assign filtered[k] = (taps[k - 1] & taps[k]) | (taps[k] & taps[k + 1]) | (taps[k - 1] & taps[k + 1]);
    end

    // Every tap feeds exactly one Gray bit, the one of its lowest set index bit, so a tap that
    // settles late at the register edge can move the code by one step only. Bit b is high while
    // the count lies in a window from (4m + 1) 2^b up to (4m + 3) 2^b; taps above 127 read as not
    // reached.
    logic [6:0] gray_next;
    for (genvar b = 0; b < 7; b++) begin : g_gray
        logic [31:0] window;
        for (genvar m = 0; m < 32; m++) begin : g_window
            localparam int FIRST = (4 * m + 1) << b;
            localparam int BEYOND = (4 * m + 3) << b;
            if (FIRST > 127) begin : g_empty
                assign window[m] = 1'b0;
            end else if (BEYOND > 127) begin : g_open
                assign window[m] = filtered[FIRST];
            end else begin : g_closed
                assign window[m] = filtered[FIRST] & ~filtered[BEYOND];
            end
        end
        assign gray_next[b] = |window;
    end

    // the target is registered with the code, so both read 0 in reset
    logic [6:0] gray;
    logic [6:0] target_held;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            gray        <= 7'd0;
            target_held <= 7'd0;
        end else begin
            gray        <= gray_next;
            target_held <= target;
        end
    end

    // Gray to binary, bit b the parity of gray[6:b], as balanced trees of three levels at most.
    // Each xor is its own kept cell, because synthesis would otherwise fold the trees into chains
    // and hang the compare on the output nets, too slow for the output timing.
    logic pair01, pair12, pair23, pair34, pair45, pair56;
    logic upper0123, upper1234, upper2345, upper456;
    jamb_tap_xor xor_pair01 (.a (gray[0]), .b (gray[1]), .y (pair01));
    jamb_tap_xor xor_pair12 (.a (gray[1]), .b (gray[2]), .y (pair12));
    jamb_tap_xor xor_pair23 (.a (gray[2]), .b (gray[3]), .y (pair23));
    jamb_tap_xor xor_pair34 (.a (gray[3]), .b (gray[4]), .y (pair34));
    jamb_tap_xor xor_pair45 (.a (gray[4]), .b (gray[5]), .y (pair45));
    jamb_tap_xor xor_pair56 (.a (gray[5]), .b (gray[6]), .y (pair56));
    jamb_tap_xor xor_upper0123 (.a (pair01), .b (pair23), .y (upper0123));
    jamb_tap_xor xor_upper1234 (.a (pair12), .b (pair34), .y (upper1234));
    jamb_tap_xor xor_upper2345 (.a (pair23), .b (pair45), .y (upper2345));
    jamb_tap_xor xor_upper456  (.a (pair45), .b (gray[6]), .y (upper456));

    jamb_tap_xor xor_code0 (.a (upper0123), .b (upper456), .y (code[0]));
    jamb_tap_xor xor_code1 (.a (upper1234), .b (pair56), .y (code[1]));
    jamb_tap_xor xor_code2 (.a (upper2345), .b (gray[6]), .y (code[2]));
    jamb_tap_xor xor_code3 (.a (pair34), .b (pair56), .y (code[3]));
    jamb_tap_xor xor_code4 (.a (gray[4]), .b (pair56), .y (code[4]));
    jamb_tap_xor xor_code5 (.a (gray[5]), .b (gray[6]), .y (code[5]));
    assign code[6] = gray[6];

    // the compare decodes the Gray register again, off the output nets
    logic [6:0] code_compared;
    for (genvar b = 0; b < 7; b++) begin : g_compared
        assign code_compared[b] = ^(gray >> b);
    end

    assign up   = code_compared < target_held;
    assign down = code_compared > target_held;

endmodule

(* keep_hierarchy *)
module jamb_tap_xor (
    input  logic a,
    input  logic b,
    output logic y
);

    assign y = a ^ b;

endmodule
