module fourclk_gray_counter #(
    parameter int WIDTH = 11,
    parameter bit SAMPLE_FALLING = 1'b0
) (
    input  logic             count_clk,
    input  logic             rst_n,
    input  logic             ref_clk,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);

    logic             count_reset_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] first_stage;
    logic [WIDTH-1:0] second_stage;

    fourclk_reset_sync count_reset (
        .clk    (count_clk),
        .rst_n  (rst_n),
        .reset_n(count_reset_n)
    );

    // counting domain
    always_ff @(posedge count_clk or negedge count_reset_n)
        if (!count_reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end

    // The chain counter is first sampled on the falling reference edge, half a
    // period from the feedback edge in lock, so that its count per reference
    // cycle is exact and a cycle slip shows as a change of one.
    if (SAMPLE_FALLING) begin : falling
        always_ff @(negedge ref_clk or negedge reset_n)
            if (!reset_n)
                first_stage <= '0;
            else
                first_stage <= gray;
    end else begin : rising
        always_ff @(posedge ref_clk or negedge reset_n)
            if (!reset_n)
                first_stage <= '0;
            else
                first_stage <= gray;
    end

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            second_stage <= '0;
        else
            second_stage <= first_stage;

    // gray to binary
    always_comb begin
        count[WIDTH-1] = second_stage[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            count[i] = count[i+1] ^ second_stage[i];
    end

endmodule
