module fourclk_restart #(
    parameter int RESTART_CYCLES = 4
) (
    input  logic ref_clk,
    input  logic rst_n,
    output logic reset_n,
    output logic restart,
    output logic tracking
);

    logic [1:0] reset_sync;
    logic [2:0] restart_count;
    logic       running;

    // reset synchronizer
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // chain restart
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            restart_count <= '0;
            running       <= 1'b0;
        end else if (!running) begin
            if (restart_count == 3'(RESTART_CYCLES - 1))
                running <= 1'b1;
            else
                restart_count <= restart_count + 3'd1;
        end

    // the TDC word read on the first edge after the restart falls still holds
    // a comparison from before the restart and is skipped
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            tracking <= 1'b0;
        else
            tracking <= running;

    assign restart = !running;

endmodule
