module fourclk_lock_detect #(
    parameter int ACQUIRE_LIMIT = 4096
) (
    input  logic              ref_clk,
    input  logic              reset_n,
    input  logic              load,
    input  logic              tracking,
    input  logic              mask,
    input  logic signed [5:0] error_half,
    input  logic              saturated,
    input  logic              hop,
    input  logic              monitor_flag,
    output logic              locked,
    output logic              loss,
    output logic              hop_in_lock,
    output logic              relock,
    output logic              timeout
);

    logic [5:0]  settled_count;
    logic [3:0]  saturated_count;
    logic [12:0] unlocked_count;
    logic        settled;
    logic        saturation_loss;
    logic        timed_out;
    logic        recovering;
    logic        held;

    // within 1.5 steps
    assign settled = (error_half >= -6'sd3) && (error_half <= 6'sd3);

    assign saturation_loss = saturated && (saturated_count == 4'd15);

    // A loop that has not locked within the limit is sent back to the searches,
    // because a band left far off makes the wrapped TDC sign average out.
    assign timed_out = unlocked_count == 13'(ACQUIRE_LIMIT - 1);

    // The loss terms stay armed from a hop in lock until the flag is back,
    // because the hop drops the flag and a real loss may follow it at once.
    assign held = locked || recovering;

    // loss terms, masked in hold and self-test
    assign relock      = tracking && !mask
                         && ((held && (saturation_loss || monitor_flag)) || (!locked && timed_out));
    assign loss        = relock && held;
    assign timeout     = relock && !held;
    assign hop_in_lock = tracking && !mask && held && hop;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            settled_count   <= '0;
            saturated_count <= '0;
            locked          <= 1'b0;
            recovering      <= 1'b0;
            unlocked_count  <= '0;
        end else if (load) begin
            settled_count   <= '0;
            saturated_count <= '0;
            locked          <= 1'b0;
            recovering      <= 1'b0;
            unlocked_count  <= '0;
        end else if (tracking) begin
            if (locked || mask || timed_out)
                unlocked_count <= '0;
            else
                unlocked_count <= unlocked_count + 13'd1;

            if (hop || loss) begin
                settled_count <= '0;
                locked        <= 1'b0;
                recovering    <= hop_in_lock && !loss;
            end else if (!settled)
                settled_count <= '0;
            else if (settled_count == 6'd63) begin
                locked     <= 1'b1;
                recovering <= 1'b0;
            end else
                settled_count <= settled_count + 6'd1;

            if (!saturated || mask || saturation_loss)
                saturated_count <= '0;
            else
                saturated_count <= saturated_count + 4'd1;
        end

endmodule
