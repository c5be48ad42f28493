// -----------------------------------------------------------------------------
// fc_cancel_reset_tb.sv    reset test of the cancellation logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fc_cancel_reset_tb;

    localparam int PERIOD = 10;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              y1;
    logic              y2;
    logic signed [2:0] code;

    int unknown_outputs = 0;
    int samples = 0;

    fc_cancel dut (
        .clk   (clk),
        .rst_n (rst_n),
        .y1    (y1),
        .y2    (y2),
        .code  (code)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample(input string what);
        samples++;
        if ($isunknown(code)) begin
            unknown_outputs++;
            $display("UNKNOWN %s at %0t: code %b", what, $time, code);
        end
    endtask

    initial begin
        // Inputs and reset start unknown, as at power-up. The reset alone must
        // make the output known, with no clock edge.
        rst_n = 1'bx;
        y1    = 1'bx;
        y2    = 1'bx;
        #3 rst_n = 1'b0;
        #1 sample("asynchronous reset");

        // still in reset, clocked with unknown decisions
        repeat (4) begin
            @(posedge clk);
            #1 sample("held in reset");
        end

        // release and run with known decisions
        @(negedge clk);
        y1 = 1'b1;
        y2 = 1'b0;
        rst_n = 1'b1;
        repeat (8) begin
            @(negedge clk);
            y1 = ~y1;
            @(posedge clk);
            #1 sample("after reset");
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
