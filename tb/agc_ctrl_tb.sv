`timescale 1ns / 1ps

module agc_ctrl_tb;

    localparam time HALF_PERIOD = 5000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trip = 1'b0;
    logic       agc_en = 1'b0;
    logic [3:0] k_set = '0;
    logic [3:0] attack = '0;
    logic [7:0] release_frames = '0;
    logic [3:0] k;

    agc_ctrl dut (.*);

    always #HALF_PERIOD clk = ~clk;

    string  path;
    string  line;
    string  extra;
    integer file;
    integer fields;
    integer number;
    integer edges;
    integer mismatches;
    integer rst_value;
    integer trip_value;
    integer enable_value;
    integer k_set_value;
    integer attack_value;
    integer release_value;
    integer expected;

    initial begin
        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no case file given, use +cases=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot be opened", path);

        // power-on reset, as a new model controller starts in reset
        #1 rst_n = 1'b0;

        number = 0;
        edges = 0;
        mismatches = 0;
        while ($fgets(line, file) != 0) begin
            number = number + 1;
            if (line == "\n" || line.substr(0, 0) == "#")
                continue;

            fields = $sscanf(line, "%d %d %d %d %d %d %d %s", rst_value, trip_value, enable_value,
                             k_set_value, attack_value, release_value, expected, extra);
            if (fields != 7)
                $fatal(1, "%s:%0d: %0d fields where 7 numbers are expected", path, number, fields);
            if (rst_value < 0 || rst_value > 1 || trip_value < 0 || trip_value > 1 ||
                enable_value < 0 || enable_value > 1 || k_set_value < 0 || k_set_value > 15 ||
                attack_value < 0 || attack_value > 15 || release_value < 0 || release_value > 255 ||
                expected < 0 || expected > 15)
                $fatal(1, "%s:%0d: value out of range", path, number);

            // inputs change after the rising edge and are stable at the falling edge
            @(posedge clk);
            #1;
            rst_n = rst_value[0];
            trip = trip_value[0];
            agc_en = enable_value[0];
            k_set = k_set_value[3:0];
            attack = attack_value[3:0];
            release_frames = release_value[7:0];

            @(negedge clk);
            #1;
            if (k !== expected[3:0]) begin
                mismatches = mismatches + 1;
                if (mismatches <= 10)
                    $display("%s:%0d: k is %0d, expected %0d", path, number, k, expected);
            end
            edges = edges + 1;
        end
        $fclose(file);

        if (edges == 0)
            $fatal(1, "%s: no rows", path);
        $display("%s: %0d edges replayed", path, edges);
        $display("mismatches = %0d", mismatches);
        $finish(0);
    end

endmodule
