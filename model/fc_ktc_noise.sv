// -----------------------------------------------------------------------------
// fc_ktc_noise.sv    kT/C noise of a stage's sampling capacitors
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Stage 1 gives the noise of Cs1 referred to the input, stage 2 the noise of
// C2v, C2y and C2f at V2. Each capacitor adds 4kT/C, both phases and both halves.
module fc_ktc_noise #(
    parameter int STAGE  = 1,
    parameter int STREAM = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [63:0] seed,
    output real         noise
);

    import fc_gauss::*;

    localparam real BOLTZMANN = 1.380649e-23;

    real             sigma;
    real             spare;
    bit              have_spare;
    longint unsigned state;

    function automatic real variance();
        real four_kt = 4.0 * BOLTZMANN * (fc_params::get("temp_c") + 273.15);
        real ci2;
        if (STAGE == 1) return four_kt / fc_params::get("cs1_f");
        ci2 = fc_params::get("ci2_f");
        return four_kt * (fc_params::get("c2v_f") + fc_params::get("c2y_f")
                          + fc_params::get("c2f_f")) / (ci2 * ci2);
    endfunction

    // pairs from Box-Muller, the second kept for the next clock
    task automatic next_sample();
        real radius;
        real angle;
        if (have_spare) begin
            noise <= sigma * spare;
            have_spare = 0;
        end else begin
            state = next_state(state);
            radius = normal_radius(state);
            state = next_state(state);
            angle = normal_angle(state);
            noise <= sigma * radius * $cos(angle);
            spare = radius * $sin(angle);
            have_spare = 1;
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sigma = $sqrt(variance());
            state = seed_state(seed, STREAM);
            have_spare = 0;
            if (enable) next_sample();
            else noise <= 0.0;
        end else if (enable) begin
            next_sample();
        end
    end

endmodule
