module agc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trip,
    input  logic       agc_en,
    input  logic [3:0] k_set,
    input  logic [3:0] attack,
    input  logic [7:0] release_frames,
    output logic [3:0] k
);

    // holdoff and quiet are one bit wider than attack and release_frames, to reach 16 and 256
    logic [4:0] holdoff;
    logic [6:0] frame;
    logic       tripped;
    logic [8:0] quiet;

    logic [4:0] window;
    logic       frame_end;
    logic [8:0] quiet_next;
    logic       release_due;
    logic       fall;
    logic       rise;

    assign window      = (attack == 4'd0) ? 5'd2 : {1'b0, attack} + 5'd1;
    assign frame_end   = (frame == 7'd127);
    assign quiet_next  = quiet + 9'd1;
    assign release_due = frame_end && !tripped && !trip && (quiet_next > {1'b0, release_frames});
    assign fall        = trip && (holdoff == 5'd0) && (k != 4'd0);
    assign rise        = release_due && (k != 4'd15);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k       <= 4'd15;
            holdoff <= '0;
            frame   <= '0;
            tripped <= 1'b0;
            quiet   <= '0;
        end else if (!agc_en) begin
            k       <= k_set;
            holdoff <= '0;
            frame   <= '0;
            tripped <= 1'b0;
            quiet   <= '0;
        end else begin
            frame   <= frame + 7'd1;
            tripped <= frame_end ? 1'b0 : (tripped || trip);

            if (trip || release_due)
                quiet <= '0;
            else if (frame_end && !tripped)
                quiet <= quiet_next;

            if (fall) begin
                k       <= k - 4'd1;
                holdoff <= window;
            end else if (rise) begin
                k       <= k + 4'd1;
                holdoff <= window;
            end else if (holdoff != 5'd0) begin
                holdoff <= holdoff - 5'd1;
            end
        end
    end

endmodule
