// -----------------------------------------------------------------------------
// fc_cancel.sv    cancellation logic of the 1-1 cascade
// -----------------------------------------------------------------------------

// A decision bit of 1 weighs +1 and a bit of 0 weighs -1. The code present
// after rising edge k of clk is
//
//     code = Y1[k-1] - Y2[k] + Y2[k-1]
//
// where Y1[k] and Y2[k] are the y1 and y2 sampled at edge k. The output is a
// register, so the code formed at edge k appears after edge k and holds until
// edge k+1. While rst_n is low every register is cleared (y1 and y2 taken as
// -1, code = -1), which is the state after a long run of zero bits. The first
// code after rst_n rises therefore uses -1 for Y1[k-1] and Y2[k-1].

`timescale 1ns / 1ps

module fc_cancel (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              y1,
    input  logic              y2,
    output logic signed [2:0] code
);

    logic y1_last;
    logic y2_last;

    function automatic logic signed [2:0] weight(input logic decision);
        return decision ? 3'sd1 : -3'sd1;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y1_last <= 1'b0;
            y2_last <= 1'b0;
            code    <= -3'sd1;
        end else begin
            y1_last <= y1;
            y2_last <= y2;
            code    <= weight(y1_last) - weight(y2) + weight(y2_last);
        end
    end

endmodule
