// -----------------------------------------------------------------------------
// fc_cancel_cosim.sv    d_cosim wrapper of the cancellation logic
// -----------------------------------------------------------------------------

// d_cosim takes one input and one output vector, so the ports are packed.
// In the instance line the first node of a vector is its most significant bit.

`timescale 1ns / 1ps

module fc_cancel_cosim (
    input  logic [3:0] digital_in,
    output logic [2:0] digital_out
);

    fc_cancel cancel (
        .clk   (digital_in[0]),
        .y1    (digital_in[1]),
        .y2    (digital_in[2]),
        .rst_n (digital_in[3]),
        .code  (digital_out)
    );

endmodule
