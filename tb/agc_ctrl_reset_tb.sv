`timescale 1ns / 1ps

module agc_ctrl_reset_tb;

    localparam time HALF_PERIOD = 5000;
    localparam int  CYCLES = 5000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trip = 1'b0;
    logic       agc_en = 1'b1;
    logic [3:0] k_set = 4'd6;
    logic [3:0] attack = 4'd2;
    logic [7:0] release_frames = 8'd0;
    logic [3:0] k;

    agc_ctrl dut (.*);

    always #HALF_PERIOD clk = ~clk;

    integer seed = 17;
    integer unknowns = 0;
    integer rate = 16;

    task automatic check(input string when);
        integer count;
        count = 0;
        for (int index = 0; index < 4; index++)
            if (k[index] !== 1'b0 && k[index] !== 1'b1)
                count++;
        if (count != 0 && unknowns == 0)
            $display("k is %b %s", k, when);
        unknowns = unknowns + count;
    endtask

    initial begin
        // inputs known, state left as Icarus starts it
        repeat (2) @(negedge clk);
        #1;
        $display("k before reset is %b", k);

        // asserted in mid-cycle, away from both edges
        @(posedge clk);
        #1000 rst_n = 1'b0;
        #1 check("just after reset asserts");
        repeat (3) begin
            @(negedge clk);
            #1 check("during reset");
        end
        @(posedge clk);
        #1 rst_n = 1'b1;
        #1 check("after reset releases");

        repeat (CYCLES) begin
            @(posedge clk);
            #1;
            if (($random(seed) & 511) == 0)
                agc_en = ~agc_en;
            if (($random(seed) & 255) == 0)
                rate = 1 << ($random(seed) & 7);
            trip = ($random(seed) % rate) == 0;
            k_set = $random(seed);
            attack = $random(seed);
            release_frames = $random(seed) & 3;
            #1 check("after the inputs change");

            @(negedge clk);
            #1 check("after a falling edge");
        end

        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
