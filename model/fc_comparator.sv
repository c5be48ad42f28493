// -----------------------------------------------------------------------------
// fc_comparator.sv    strobed comparator with offset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fc_comparator #(
    parameter int STAGE = 1
) (
    input  logic rst_n,
    input  real  level,
    output logic decision
);

    real offset;

    always @(negedge rst_n) offset = fc_params::get($sformatf("cmp%0d_offset_v", STAGE));

    assign decision = level > offset;

endmodule
