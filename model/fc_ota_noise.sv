// -----------------------------------------------------------------------------
// fc_ota_noise.sv    OTA1 white and flicker noise per clock
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fc_ota_noise #(
    parameter int STREAM = 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [63:0] seed,
    output real         white,
    output real         flicker
);

    import fc_gauss::*;

    // Poles run three a decade from 0.05 Hz to 0.3 fs. The sampled spectrum
    // must flatten at fs/2, so the top weight is matched to K/f at 0.45 fs,
    // which splits the error there into about +-0.4 dB.
    localparam int  MAX_POLES   = 32;
    localparam int  PER_DECADE  = 3;
    localparam real LOWEST_POLE = 0.05;
    localparam real TOP_POLE    = 0.3;
    localparam real TOP_MATCH   = 0.45;
    localparam int  FIT_PASSES  = 400;

    int              poles;
    real             fs;
    real             white_sigma;
    real             flicker_sigma;
    real             frequency [MAX_POLES];
    real             feedback [MAX_POLES];
    real             spread [MAX_POLES];
    real             drive [MAX_POLES];
    real             level [MAX_POLES];
    real             normals [MAX_POLES + 2];
    longint unsigned state;

    // =========================================================================
    // Bank design
    // =========================================================================

    // one-sided density of the bank for K = 1, in V^2/Hz
    function automatic real bank_density(input real at);
        real omega = fc_gauss::TWO_PI * (at / fs);
        real sum = 0.0;
        for (int k = 0; k < poles; k++)
            sum += spread[k] * spread[k] * (1.0 - feedback[k] * feedback[k])
                 / (1.0 - 2.0 * feedback[k] * $cos(omega) + feedback[k] * feedback[k]);
        return 2.0 * sum / fs;
    endfunction

    task automatic design_bank();
        real ratio;
        real variance;
        real match;
        poles = $rtoi($ceil(PER_DECADE * $log10(TOP_POLE * fs / LOWEST_POLE))) + 1;
        if (poles > MAX_POLES) $fatal(1, "fc_ota_noise: fs_hz %g needs %0d poles", fs, poles);
        ratio = $exp($ln(TOP_POLE * fs / LOWEST_POLE) / (poles - 1));
        for (int k = 0; k < poles; k++) begin
            frequency[k] = LOWEST_POLE * $exp(k * $ln(ratio));
            feedback[k] = $exp(-fc_gauss::TWO_PI * (frequency[k] / fs));
            spread[k] = $sqrt($ln(ratio));
        end

        for (int pass = 0; pass < FIT_PASSES; pass++)
            for (int k = 0; k < poles; k++) begin
                match = (k == poles - 1) ? TOP_MATCH * fs : frequency[k];
                variance = spread[k] * spread[k] / (match * bank_density(match));
                spread[k] = $sqrt(variance);
            end

        for (int k = 0; k < poles; k++)
            drive[k] = spread[k] * $sqrt(1.0 - feedback[k] * feedback[k]);
    endtask

    task automatic draw(input int count);
        real radius;
        real angle;
        for (int k = 0; k < count; k += 2) begin
            state = next_state(state);
            radius = normal_radius(state);
            state = next_state(state);
            angle = normal_angle(state);
            normals[k] = radius * $cos(angle);
            normals[k + 1] = radius * $sin(angle);
        end
    endtask

    // =========================================================================
    // Per clock
    // =========================================================================

    always @(posedge clk or negedge rst_n) begin
        real sum;
        if (!rst_n) begin
            fs = fc_params::get("fs_hz");
            white_sigma = $sqrt(fc_params::get("ota1_white_v2_per_hz") * fc_params::get("ota1_nbw_hz"));
            flicker_sigma = $sqrt(fc_params::get("ota1_flicker_v2"));
            state = seed_state(seed, STREAM);
            design_bank();

            // the bank starts from its stationary spread, not from rest
            sum = 0.0;
            if (enable) draw(poles + 1);
            for (int k = 0; k < poles; k++) begin
                level[k] = enable ? spread[k] * normals[k + 1] : 0.0;
                sum += level[k];
            end
            white   <= enable ? white_sigma * normals[0] : 0.0;
            flicker <= flicker_sigma * sum;
        end else if (enable) begin
            draw(poles + 1);
            sum = 0.0;
            for (int k = 0; k < poles; k++) begin
                level[k] = feedback[k] * level[k] + drive[k] * normals[k + 1];
                sum += level[k];
            end
            white   <= white_sigma * normals[0];
            flicker <= flicker_sigma * sum;
        end
    end

endmodule
