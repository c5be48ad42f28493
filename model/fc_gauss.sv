// -----------------------------------------------------------------------------
// fc_gauss.sv    seeded Gaussian source of the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The generator is written out rather than taken from $random or $dist_normal,
// so that Icarus and Verilator draw exactly the same numbers.
package fc_gauss;

    localparam real TWO_PI = 6.283185307179586;

    function automatic longint unsigned splitmix(input longint unsigned value);
        longint unsigned mixed = value + 64'h9e37_79b9_7f4a_7c15;
        mixed = (mixed ^ (mixed >> 30)) * 64'hbf58_476d_1ce4_e5b9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94d0_49bb_1331_11eb;
        return mixed ^ (mixed >> 31);
    endfunction

    // one state per stream, never zero
    function automatic longint unsigned seed_state(input longint unsigned seed, input int stream);
        longint unsigned state = splitmix(splitmix(seed) ^ longint'(stream));
        return (state == 0) ? 64'h2545_f491_4f6c_dd1d : state;
    endfunction

    // xorshift64, shifts 13, 7, 17
    function automatic longint unsigned next_state(input longint unsigned state);
        longint unsigned next = state ^ (state << 13);
        next ^= next >> 7;
        return next ^ (next << 17);
    endfunction

    // top 53 bits, open interval (0, 1)
    function automatic real uniform(input longint unsigned state);
        return (real'(state >> 11) + 0.5) * 1.1102230246251565e-16;
    endfunction

    // Box-Muller: two draws give radius * cos(angle) and radius * sin(angle),
    // two independent unit normals
    function automatic real normal_radius(input longint unsigned state);
        return $sqrt(-2.0 * $ln(uniform(state)));
    endfunction

    function automatic real normal_angle(input longint unsigned state);
        return TWO_PI * uniform(state);
    endfunction

endpackage
