// -----------------------------------------------------------------------------
// fc_params.sv    parameter file of the real-number model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

package fc_params;

    localparam int COUNT = 68;

    string names [COUNT] = '{
        "fs_hz", "temp_c", "vref_v", "p2_width_s",
        "s1_k0_v", "s1_kx", "s1_kd_v", "cs1_f", "ctop1_f", "cp1_f", "ci1_f",
        "s2_k0_v", "s2_kv", "s2_ky_v", "s2_kf_v", "c2v_f", "c2y_f", "c2f_f", "ci2_f",
        "ota1_gain_v0", "ota1_gain_v1", "ota1_gain_v2", "ota1_gain_v3", "ota1_gain_v4",
        "ota1_gain_v5", "ota1_gain_v6", "ota1_gain_v7", "ota1_gain_v8",
        "ota1_gain_a0", "ota1_gain_a1", "ota1_gain_a2", "ota1_gain_a3", "ota1_gain_a4",
        "ota1_gain_a5", "ota1_gain_a6", "ota1_gain_a7", "ota1_gain_a8",
        "ota1_vout_min_v", "ota1_vout_max_v", "ota1_loop_ugf_hz", "ota1_slew_v_per_s",
        "ota1_white_v2_per_hz", "ota1_flicker_v2", "ota1_nbw_hz",
        "ota2_gain_v0", "ota2_gain_v1", "ota2_gain_v2", "ota2_gain_v3", "ota2_gain_v4",
        "ota2_gain_v5", "ota2_gain_v6", "ota2_gain_v7", "ota2_gain_v8",
        "ota2_gain_a0", "ota2_gain_a1", "ota2_gain_a2", "ota2_gain_a3", "ota2_gain_a4",
        "ota2_gain_a5", "ota2_gain_a6", "ota2_gain_a7", "ota2_gain_a8",
        "ota2_vout_min_v", "ota2_vout_max_v", "ota2_loop_ugf_hz", "ota2_slew_v_per_s",
        "cmp1_offset_v", "cmp2_offset_v"
    };

    real values [COUNT];
    bit  seen [COUNT];

    // =========================================================================
    // Names and numbers
    // =========================================================================

    function automatic int index_of(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real get(input string name);
        int index = index_of(name);
        if (index < 0) $fatal(1, "fc_params: no parameter named %s", name);
        return values[index];
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\r" || character == "\n";
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic string trim(input string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && is_space(text[first])) first++;
        while (last >= first && is_space(text[last])) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    // A decimal number in full: sign, digits with one point, exponent. Anything
    // else fails, because atoreal() would read a prefix and drop the rest.
    task automatic parse_real(input string text, output bit ok, output real value);
        int position = 0;
        int digits = 0;
        int length = text.len();
        ok = 0;
        value = 0.0;
        if (position < length && (text[position] == "+" || text[position] == "-")) position++;
        while (position < length && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < length && text[position] == ".") begin
            position++;
            while (position < length && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return;
        if (position < length && (text[position] == "e" || text[position] == "E")) begin
            position++;
            digits = 0;
            if (position < length && (text[position] == "+" || text[position] == "-")) position++;
            while (position < length && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0) return;
        end
        if (position != length) return;
        value = text.atoreal();
        ok = 1;
    endtask

    // =========================================================================
    // File
    // =========================================================================

    task automatic read_file(input string path, output string message);
        int    handle;
        int    number = 0;
        int    split;
        int    index;
        bit    ok;
        real   value;
        string line;
        string body;
        string name;
        string text;

        message = "";
        foreach (seen[i]) seen[i] = 0;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            message = $sformatf("cannot open %s", path);
            return;
        end

        while ($fgets(line, handle) > 0) begin
            number++;
            body = line;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0) body = "";
                    else body = line.substr(0, i - 1);
                    break;
                end
            body = trim(body);
            if (body.len() == 0) continue;

            split = -1;
            for (int i = 0; i < body.len(); i++)
                if (body[i] == "=") begin
                    split = i;
                    break;
                end
            if (split <= 0 || split == body.len() - 1) begin
                $fclose(handle);
                message = $sformatf("%s:%0d is not 'name = value'", path, number);
                return;
            end

            name = trim(body.substr(0, split - 1));
            text = trim(body.substr(split + 1, body.len() - 1));
            index = index_of(name);
            if (index < 0) begin
                $fclose(handle);
                message = $sformatf("%s:%0d has the unknown name '%s'", path, number, name);
                return;
            end
            if (seen[index]) begin
                $fclose(handle);
                message = $sformatf("%s:%0d gives %s a second time", path, number, name);
                return;
            end
            parse_real(text, ok, value);
            if (!ok) begin
                $fclose(handle);
                message = $sformatf("%s:%0d: '%s' is not a number", path, number, text);
                return;
            end
            values[index] = value;
            seen[index] = 1;
        end
        $fclose(handle);

        for (int i = 0; i < COUNT; i++)
            if (!seen[i]) begin
                message = $sformatf("%s lacks %s", path, names[i]);
                return;
            end
        message = check();
    endtask

    // =========================================================================
    // Ranges
    // =========================================================================

    function automatic string check();
        string positive [13] = '{"fs_hz", "vref_v", "p2_width_s", "cs1_f", "ci1_f",
                                 "c2v_f", "c2y_f", "c2f_f", "ci2_f", "ota1_loop_ugf_hz",
                                 "ota1_slew_v_per_s", "ota2_loop_ugf_hz", "ota2_slew_v_per_s"};
        string nonnegative [5] = '{"ctop1_f", "cp1_f", "ota1_white_v2_per_hz", "ota1_flicker_v2",
                                   "ota1_nbw_hz"};
        string ota;

        foreach (positive[i])
            if (!(get(positive[i]) > 0.0)) return $sformatf("%s must be above zero", positive[i]);
        foreach (nonnegative[i])
            if (get(nonnegative[i]) < 0.0) return $sformatf("%s must not be negative", nonnegative[i]);
        if (get("temp_c") <= -273.15) return "temp_c lies below absolute zero";
        if (get("p2_width_s") >= 1.0 / get("fs_hz")) return "p2_width_s is not shorter than a clock";
        if (get("ctop1_f") > get("cp1_f")) return "ctop1_f is larger than cp1_f, which holds it";

        for (int stage = 1; stage <= 2; stage++) begin
            ota = $sformatf("ota%0d", stage);
            if (!(get({ota, "_vout_min_v"}) < get({ota, "_vout_max_v"})))
                return $sformatf("%s_vout_min_v is not below %s_vout_max_v", ota, ota);
            for (int point = 0; point < 9; point++) begin
                if (!(get($sformatf("%s_gain_a%0d", ota, point)) > 0.0))
                    return $sformatf("%s_gain_a%0d must be above zero", ota, point);
                if (point > 0 && !(get($sformatf("%s_gain_v%0d", ota, point)) >
                                   get($sformatf("%s_gain_v%0d", ota, point - 1))))
                    return $sformatf("%s_gain_v0 to v8 do not ascend", ota);
            end
        end
        return "";
    endfunction

endpackage
