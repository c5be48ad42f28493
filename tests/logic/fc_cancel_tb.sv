// -----------------------------------------------------------------------------
// fc_cancel_tb.sv    self-checking testbench of the cancellation logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fc_cancel_tb;

    localparam int PERIOD = 10;
    localparam int CYCLES = 2000;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              y1 = 1'b0;
    logic              y2 = 1'b0;
    logic signed [2:0] code;

    int failures = 0;
    int checks   = 0;
    int seen [4] = '{0, 0, 0, 0};

    // history of the sampled decisions, cleared like the registers
    logic y1_last = 1'b0;
    logic y2_last = 1'b0;

    logic [15:0] lfsr = 16'hace1;

    fc_cancel dut (
        .clk   (clk),
        .rst_n (rst_n),
        .y1    (y1),
        .y2    (y2),
        .code  (code)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic int weight(input logic decision);
        return decision ? 1 : -1;
    endfunction

    function automatic int expected(input logic y1_prev, input logic y2_now, input logic y2_prev);
        return weight(y1_prev) - weight(y2_now) + weight(y2_prev);
    endfunction

    task automatic check(input int want, input string what);
        checks++;
        if ($isunknown(code) || int'(code) != want) begin
            failures++;
            if (failures <= 10)
                $display("FAIL %s at %0t: code %0d, expected %0d", what, $time, code, want);
        end
    endtask

    // one clock: new decisions after the falling edge, as the comparators
    // give them, then the code checked just after the rising edge
    task automatic step(input logic next_y1, input logic next_y2);
        int want;
        @(negedge clk);
        y1 = next_y1;
        y2 = next_y2;
        @(posedge clk);
        want = expected(y1_last, y2, y2_last);
        y1_last = y1;
        y2_last = y2;
        #1;
        check(want, "algebra");
        seen[(want + 3) / 2]++;
    endtask

    initial begin
        // reset
        repeat (3) @(posedge clk);
        #1;
        check(-1, "reset value");
        @(negedge clk);
        rst_n = 1'b1;

        // every combination of y1[k-1], y2[k-1] and y2[k]
        for (int pattern = 0; pattern < 64; pattern++)
            step(pattern[0], pattern[1]);

        // long runs of one level
        repeat (8) step(1'b1, 1'b1);
        repeat (8) step(1'b0, 1'b0);
        repeat (8) step(1'b1, 1'b0);
        repeat (8) step(1'b0, 1'b1);

        // pseudo-random streams
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            step(lfsr[0], lfsr[7]);
        end

        // asynchronous reset in the middle of a clock, released with zero
        // decisions so the edge before the next step matches the cleared history
        @(negedge clk);
        #2 rst_n = 1'b0;
        #1;
        check(-1, "asynchronous reset");
        y1 = 1'b0;
        y2 = 1'b0;
        y1_last = 1'b0;
        y2_last = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (16) step(1'b1, 1'b0);

        for (int slot = 0; slot < 4; slot++)
            if (seen[slot] == 0) begin
                failures++;
                $display("FAIL code %0d never produced", 2 * slot - 3);
            end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
