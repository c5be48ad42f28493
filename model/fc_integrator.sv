// -----------------------------------------------------------------------------
// fc_integrator.sv    switched-capacitor integrator step per clock
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The held output moves by the charge step of the clock less the leak of the
// finite gain, slews and settles inside P2, keeps the part of P2's shortfall
// that P1 recovers, and stops at the OTA's limits.
module fc_integrator #(
    parameter int STAGE = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  real  step,
    output real  level
);

    localparam int POINTS = 9;

    real sampled;
    real integrating;
    real vout_min;
    real vout_max;
    real tau;
    real slew;
    real window;
    real table_v [POINTS];
    real inverse_gain [POINTS];
    real input_error [POINTS];
    real error_at_zero;
    real carried;

    function automatic string name(input string field);
        return $sformatf("ota%0d_%s", STAGE, field);
    endfunction

    // =========================================================================
    // Finite gain
    // =========================================================================

    // Input error of the OTA at output v, the integral of 1/A over the output
    // from the table's first point, with 1/A linear between points and held
    // flat beyond the ends. A constant gain A gives (v - v0)/A.
    function automatic real error_from_table(input real v);
        real width;
        real offset;
        if (v <= table_v[0]) return inverse_gain[0] * (v - table_v[0]);
        for (int k = 0; k < POINTS - 1; k++)
            if (v <= table_v[k + 1]) begin
                width = table_v[k + 1] - table_v[k];
                offset = v - table_v[k];
                return input_error[k] + inverse_gain[k] * offset
                     + (inverse_gain[k + 1] - inverse_gain[k]) * offset * offset / (2.0 * width);
            end
        return input_error[POINTS - 1] + inverse_gain[POINTS - 1] * (v - table_v[POINTS - 1]);
    endfunction

    // leak of one clock, (cs + ctop)/(ci A) times v for a constant gain
    function automatic real leak(input real v);
        return sampled / integrating * (error_from_table(v) - error_at_zero);
    endfunction

    // =========================================================================
    // Settling in P2
    // =========================================================================

    function automatic real settle(input real start, input real target);
        real direction = (target >= start) ? 1.0 : -1.0;
        real distance = direction * (target - start);
        real slewing;
        real remaining;
        if (distance <= slew * tau) begin
            remaining = distance * $exp(-window / tau);
        end else begin
            slewing = (distance - slew * tau) / slew;
            if (slewing >= window) remaining = distance - slew * window;
            else remaining = slew * tau * $exp(-(window - slewing) / tau);
        end
        return target - direction * remaining;
    endfunction

    function automatic real clip(input real v);
        if (v < vout_min) return vout_min;
        if (v > vout_max) return vout_max;
        return v;
    endfunction

    // =========================================================================
    // Per clock
    // =========================================================================

    always @(posedge clk or negedge rst_n) begin
        real target;
        if (!rst_n) begin
            // Only the share of the summing node that P1 resets loses its
            // unsettled charge, so that share of P2's shortfall is carried.
            // Stage 2 has no measured parasitic and counts none.
            if (STAGE == 1) begin
                sampled = fc_params::get("cs1_f") + fc_params::get("ctop1_f");
                integrating = fc_params::get("ci1_f");
                carried = sampled / (fc_params::get("cs1_f") + fc_params::get("cp1_f") + integrating);
            end else begin
                sampled = fc_params::get("c2v_f") + fc_params::get("c2y_f") + fc_params::get("c2f_f");
                integrating = fc_params::get("ci2_f");
                carried = sampled / (sampled + integrating);
            end
            vout_min = fc_params::get(name("vout_min_v"));
            vout_max = fc_params::get(name("vout_max_v"));
            tau = 1.0 / (fc_gauss::TWO_PI * fc_params::get(name("loop_ugf_hz")));
            slew = fc_params::get(name("slew_v_per_s"));
            window = fc_params::get("p2_width_s");

            for (int k = 0; k < POINTS; k++) begin
                table_v[k] = fc_params::get(name($sformatf("gain_v%0d", k)));
                inverse_gain[k] = 1.0 / fc_params::get(name($sformatf("gain_a%0d", k)));
            end
            input_error[0] = 0.0;
            for (int k = 1; k < POINTS; k++)
                input_error[k] = input_error[k - 1] + 0.5 * (inverse_gain[k - 1] + inverse_gain[k])
                               * (table_v[k] - table_v[k - 1]);
            error_at_zero = error_from_table(0.0);

            level <= 0.0;
        end else begin
            target = level + step - leak(level);
            level <= clip(target - carried * (target - settle(level, target)));
        end
    end

endmodule
