// -----------------------------------------------------------------------------
// fc_model_tb.sv    testbench top of the real-number model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fc_model_tb;

    import fc_params::parse_real;
    import fc_params::read_file;

    localparam int  STDERR = 32'h8000_0002;
    localparam real TWO_PI = 6.283185307179586;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              noise_on = 1'b0;
    real               noise_scale = 1.0;
    logic [63:0]       seed = 64'd1;
    real               vin = 0.0;
    real               v1;
    real               v2;
    logic              y1;
    logic              y2;
    logic signed [2:0] code;
    real               ktc1;
    real               white1;
    real               flicker1;
    real               noise2;

    fc_model model (
        .clk         (clk),
        .rst_n       (rst_n),
        .noise_on    (noise_on),
        .noise_scale (noise_scale),
        .seed        (seed),
        .vin         (vin),
        .v1          (v1),
        .v2          (v2),
        .y1          (y1),
        .y2          (y2),
        .code        (code),
        .ktc1        (ktc1),
        .white1      (white1),
        .flicker1    (flicker1),
        .noise2      (noise2)
    );

    // =========================================================================
    // Plusargs
    // =========================================================================

    task automatic usage(input int handle);
        $fdisplay(handle, "usage: fc_model +params=FILE +clocks=N +codes=FILE [options]");
        $fdisplay(handle, "");
        $fdisplay(handle, "  +params=FILE        parameter file of tools/model_params.py");
        $fdisplay(handle, "  +clocks=N           clocks to run after reset");
        $fdisplay(handle, "  +codes=FILE         output codes, one a line");
        $fdisplay(handle, "  +noise=0|1          circuit noise off or on (default 0)");
        $fdisplay(handle, "  +seed=N             seed of the noise sources (default 1)");
        $fdisplay(handle, "  +noise_scale=X      factor on every noise source (default 1)");
        $fdisplay(handle, "  +input_dc=X         DC input, fraction of full scale");
        $fdisplay(handle, "  +amplitude_dbfs=A   sine amplitude in dBFS, with +freq_hz");
        $fdisplay(handle, "  +freq_hz=F          sine frequency in Hz, with +amplitude_dbfs");
        $fdisplay(handle, "  +input_clocks=N     input set to zero after N clocks");
        $fdisplay(handle, "  +states=FILE        V1, V2, Y1, Y2 and code of every clock");
        $fdisplay(handle, "  +noise_dump=FILE    noise samples of every clock");
        $fdisplay(handle, "  +help               this text");
    endtask

    task automatic fail(input string message);
        $fdisplay(STDERR, "fc_model: %s (+help lists the options)", message);
        $fatal(1, "fc_model: stopped");
    endtask

    task automatic number_arg(input string name, input real fallback, output bit given,
                              output real value);
        string text;
        bit    ok;
        given = $value$plusargs({name, "=%s"}, text);
        value = fallback;
        if (!given) return;
        parse_real(text, ok, value);
        if (!ok) fail($sformatf("+%s=%s is not a number", name, text));
    endtask

    task automatic count_arg(input string name, input real fallback, input real least,
                             output bit given, output longint value);
        real number;
        number_arg(name, fallback, given, number);
        if (number != $floor(number) || number < least || number > 9.0e15)
            fail($sformatf("+%s must be a whole number of at least %0d", name, $rtoi(least)));
        value = longint'(number);
    endtask

    function automatic string path_arg(input string name);
        string text = "";
        if (!$value$plusargs({name, "=%s"}, text)) return "";
        return text;
    endfunction

    task automatic open_output(input string path, output int handle);
        handle = 0;
        if (path == "") return;
        handle = $fopen(path, "w");
        if (handle == 0) fail($sformatf("cannot write %s", path));
    endtask

    // =========================================================================
    // Run
    // =========================================================================

    initial begin
        string  params_path;
        string  message;
        bit     given;
        bit     dc_given;
        bit     amplitude_given;
        bit     frequency_given;
        longint clocks;
        longint noise_flag;
        longint seed_value;
        longint input_clocks;
        real    dc;
        real    scale;
        real    amplitude_dbfs;
        real    frequency;
        real    amplitude;
        real    peak;
        real    fs;
        real    vref;
        int     codes_file;
        int     states_file;
        int     dump_file;
        real    held_v1;
        real    held_v2;
        logic   held_y1;
        logic   held_y2;
        real    held_noise [4];

        // help, or a bare call, prints the options and stops
        if ($test$plusargs("help")) begin
            usage(32'h8000_0001);
            $finish;
        end
        params_path = path_arg("params");
        if (params_path == "") begin
            usage(STDERR);
            fail("+params=FILE is required");
        end
        read_file(params_path, message);
        if (message != "") fail(message);

        count_arg("clocks", 0.0, 1.0, given, clocks);
        if (!given) fail("+clocks=N is required");
        count_arg("noise", 0.0, 0.0, given, noise_flag);
        if (noise_flag > 1) fail("+noise must be 0 or 1");
        count_arg("seed", 1.0, 0.0, given, seed_value);
        number_arg("noise_scale", 1.0, given, scale);
        if (scale < 0.0) fail("+noise_scale must not be negative");
        number_arg("input_dc", 0.0, dc_given, dc);
        number_arg("amplitude_dbfs", 0.0, amplitude_given, amplitude_dbfs);
        number_arg("freq_hz", 0.0, frequency_given, frequency);
        if (amplitude_given != frequency_given)
            fail("a sine needs both +amplitude_dbfs and +freq_hz");
        if (dc_given && amplitude_given)
            fail("+input_dc and a sine cannot be given together");
        count_arg("input_clocks", 9.0e15, 0.0, given, input_clocks);

        fs = fc_params::get("fs_hz");
        vref = fc_params::get("vref_v");
        amplitude = amplitude_given ? $pow(10.0, amplitude_dbfs / 20.0) : 0.0;
        peak = vref * amplitude;
        noise_on = (noise_flag == 1);
        noise_scale = scale;
        seed = seed_value;

        if (path_arg("codes") == "") fail("+codes=FILE is required");
        open_output(path_arg("codes"), codes_file);
        open_output(path_arg("states"), states_file);
        open_output(path_arg("noise_dump"), dump_file);

        // reset is asserted after the file is read, because every block
        // takes its values while rst_n is low
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;

        for (longint n = 0; n < clocks; n++) begin
            // The constant stays outermost, because a product chain that holds
            // one is regrouped by Verilator and Icarus would then differ
            // in the last bit.
            if (n >= input_clocks) vin = 0.0;
            else if (amplitude_given) vin = peak * $sin(TWO_PI * (frequency * n / fs));
            else vin = vref * dc;

            // decisions and states of clock n, then its code after the edge
            #1;
            held_v1 = v1;
            held_v2 = v2;
            held_y1 = y1;
            held_y2 = y2;
            held_noise = '{ktc1, white1, flicker1, noise2};
            clk = 1'b1;
            #1;
            $fwrite(codes_file, "%0d\n", code);
            if (states_file != 0)
                $fwrite(states_file, "%.17e %.17e %0d %0d %0d\n", held_v1, held_v2,
                        held_y1 ? 1 : -1, held_y2 ? 1 : -1, code);
            if (dump_file != 0)
                $fwrite(dump_file, "%.17e %.17e %.17e %.17e\n", held_noise[0], held_noise[1],
                        held_noise[2], held_noise[3]);
            clk = 1'b0;
        end

        $fclose(codes_file);
        if (states_file != 0) $fclose(states_file);
        if (dump_file != 0) $fclose(dump_file);
        $finish;
    end

endmodule
