module fourclk_lock_detect (
    input  logic              ref_clk,
    input  logic              reset_n,
    input  logic              restart,
    input  logic              tracking,
    input  logic              hold,
    input  logic signed [5:0] error_half,
    input  logic              saturated,
    output logic              locked
);

    logic [5:0] settled_count;
    logic [3:0] saturated_count;
    logic       settled;

    // within 1.5 steps
    assign settled = (error_half >= -6'sd3) && (error_half <= 6'sd3);

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            settled_count   <= '0;
            saturated_count <= '0;
            locked          <= 1'b0;
        end else if (restart) begin
            settled_count   <= '0;
            saturated_count <= '0;
            locked          <= 1'b0;
        end else if (tracking) begin
            if (!settled)
                settled_count <= '0;
            else if (settled_count == 6'd63)
                locked <= 1'b1;
            else
                settled_count <= settled_count + 6'd1;

            // hold keeps a frozen code from being called a loss of lock
            if (!saturated || hold)
                saturated_count <= '0;
            else if (saturated_count == 4'd15) begin
                saturated_count <= '0;
                locked          <= 1'b0;
            end else
                saturated_count <= saturated_count + 4'd1;
        end

endmodule
