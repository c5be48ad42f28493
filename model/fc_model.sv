// -----------------------------------------------------------------------------
// fc_model.sv    real-number model of the 1-1 cascade
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fc_model (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              noise_on,
    input  real               noise_scale,
    input  logic [63:0]       seed,
    input  real               vin,
    output real               v1,
    output real               v2,
    output logic              y1,
    output logic              y2,
    output logic signed [2:0] code,
    output real               ktc1,
    output real               white1,
    output real               flicker1,
    output real               noise2
);

    real s1_k0;
    real s1_kx;
    real s1_kd;
    real s2_k0;
    real s2_kv;
    real s2_ky;
    real s2_kf;
    real input_scale;
    real noise1;
    real step1;
    real step2;

    always @(negedge rst_n) begin
        s1_k0 = fc_params::get("s1_k0_v");
        s1_kx = fc_params::get("s1_kx");
        s1_kd = fc_params::get("s1_kd_v");
        s2_k0 = fc_params::get("s2_k0_v");
        s2_kv = fc_params::get("s2_kv");
        s2_ky = fc_params::get("s2_ky_v");
        s2_kf = fc_params::get("s2_kf_v");
        input_scale = 1.0 + fc_params::get("ctop1_f") / fc_params::get("cs1_f");
    end

    // =========================================================================
    // Noise
    // =========================================================================

    fc_ktc_noise #(.STAGE(1), .STREAM(1)) ktc_stage1 (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (noise_on),
        .seed   (seed),
        .noise  (ktc1)
    );

    fc_ota_noise #(.STREAM(2)) ota1_noise (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (noise_on),
        .seed    (seed),
        .white   (white1),
        .flicker (flicker1)
    );

    fc_ktc_noise #(.STAGE(2), .STREAM(3)) ktc_stage2 (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (noise_on),
        .seed   (seed),
        .noise  (noise2)
    );

    // OTA1's noise moves the charge of Cs1 and of the top-plate parasitic
    // that P1 resets with it. The rest of the summing node is never reset.
    // noise_scale multiplies every source, so that two levels separate the
    // circuit noise from the quantization error that it dithers
    assign noise1 = noise_scale * (ktc1 + input_scale * (white1 + flicker1));

    // =========================================================================
    // Stages
    // =========================================================================

    assign step1 = s1_k0 + s1_kx * (vin + noise1) + s1_kd * (y1 ? 1.0 : -1.0);
    assign step2 = s2_k0 + s2_kv * v1 + s2_ky * (y1 ? 1.0 : -1.0) + s2_kf * (y2 ? 1.0 : -1.0)
                 + noise_scale * noise2;

    fc_integrator #(.STAGE(1)) integrator1 (
        .clk   (clk),
        .rst_n (rst_n),
        .step  (step1),
        .level (v1)
    );

    fc_integrator #(.STAGE(2)) integrator2 (
        .clk   (clk),
        .rst_n (rst_n),
        .step  (step2),
        .level (v2)
    );

    fc_comparator #(.STAGE(1)) comparator1 (
        .rst_n    (rst_n),
        .level    (v1),
        .decision (y1)
    );

    fc_comparator #(.STAGE(2)) comparator2 (
        .rst_n    (rst_n),
        .level    (v2),
        .decision (y2)
    );

    // =========================================================================
    // Cancellation logic
    // =========================================================================

    fc_cancel cancel (
        .clk   (clk),
        .rst_n (rst_n),
        .y1    (y1),
        .y2    (y2),
        .code  (code)
    );

endmodule
