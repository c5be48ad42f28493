// -----------------------------------------------------------------------------
// fc_cancel_replay.sv    fc_cancel on recorded stage decisions
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fc_cancel_replay;

    logic              clk   = 1'b0;
    logic              rst_n = 1'b0;
    logic              y1    = 1'b0;
    logic              y2    = 1'b0;
    logic signed [2:0] code;

    fc_cancel cancel (
        .clk   (clk),
        .rst_n (rst_n),
        .y1    (y1),
        .y2    (y2),
        .code  (code)
    );

    string  decisions_path;
    string  codes_path;
    integer decisions;
    integer codes;
    integer fields;
    integer reset_level;
    integer y1_level;
    integer y2_level;
    integer edges = 0;

    // one line a rising CLK edge: rst_n, y1 and y2 as they stood just before it
    initial begin
        if (!$value$plusargs("decisions=%s", decisions_path))
            $fatal(1, "no +decisions=FILE");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "no +codes=FILE");
        decisions = $fopen(decisions_path, "r");
        if (decisions == 0)
            $fatal(1, "cannot open %s", decisions_path);
        codes = $fopen(codes_path, "w");
        if (codes == 0)
            $fatal(1, "cannot open %s", codes_path);

        while (!$feof(decisions)) begin
            fields = $fscanf(decisions, "%d %d %d\n", reset_level, y1_level, y2_level);
            if (fields != 3)
                $fatal(1, "line %0d of %s is not three levels", edges + 1, decisions_path);
            if (reset_level > 1 || y1_level > 1 || y2_level > 1
                    || reset_level < 0 || y1_level < 0 || y2_level < 0)
                $fatal(1, "line %0d of %s holds a level other than 0 or 1", edges + 1, decisions_path);
            rst_n = reset_level[0];
            y1    = y1_level[0];
            y2    = y2_level[0];
            #100 clk = 1'b1;
            #100 $fdisplay(codes, "%0d", code);
            clk = 1'b0;
            edges++;
        end

        $fclose(codes);
        $display("replayed %0d edges", edges);
        $finish;
    end

endmodule
