module fourclk_monitor #(
    parameter int WIDTH = 11,
    parameter int LONG_CYCLES = 512,
    parameter int SHORT_CYCLES = 256,
    parameter int TAP_EXPECTED = 480,
    parameter int THRESHOLD = 3,
    parameter int SELF_TEST_OFFSET = 8
) (
    input  logic             ref_clk,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] tap_total,
    input  logic [WIDTH-1:0] chain_total,
    input  logic             restart_window,
    input  logic             short_window,
    input  logic             self_test,
    output logic             window_done,
    output logic             verdict_self_test,
    output logic [WIDTH-1:0] tap_count,
    output logic [WIDTH-1:0] chain_count,
    output logic             freq_flag,
    output logic             ratio_flag
);

    logic [9:0]              cycle_count;
    logic [9:0]              window_last;
    logic [WIDTH-1:0]        tap_start;
    logic [WIDTH-1:0]        chain_start;
    logic [WIDTH-1:0]        tap_window;
    logic [WIDTH-1:0]        chain_window;
    logic signed [WIDTH+6:0] tap_expected;
    logic signed [WIDTH+6:0] frequency_difference;
    logic signed [WIDTH+6:0] ratio_difference;
    logic                    freq_error;
    logic                    ratio_error;

    assign window_last  = short_window ? 10'(SHORT_CYCLES - 1) : 10'(LONG_CYCLES - 1);
    assign tap_window   = tap_total - tap_start;
    assign chain_window = chain_total - chain_start;

    // expected counts, moved by the self-test offset
    assign tap_expected = self_test ? (WIDTH+7)'(TAP_EXPECTED + SELF_TEST_OFFSET)
                                    : (WIDTH+7)'(TAP_EXPECTED);
    assign frequency_difference = $signed({7'd0, tap_window}) - tap_expected;

    // chain against 16/15 of the tap, compared in fifteenths of a count
    assign ratio_difference = 15 * $signed({7'd0, chain_window}) - 16 * $signed({7'd0, tap_window})
                              - (self_test ? (WIDTH+7)'(15 * SELF_TEST_OFFSET) : '0);

    assign freq_error  = (frequency_difference > (WIDTH+7)'(THRESHOLD))
                         || (frequency_difference < -(WIDTH+7)'(THRESHOLD));
    assign ratio_error = (ratio_difference > (WIDTH+7)'(15 * THRESHOLD))
                         || (ratio_difference < -(WIDTH+7)'(15 * THRESHOLD));

    // back-to-back windows, the end of one being the start of the next
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            cycle_count <= '0;
            tap_start   <= '0;
            chain_start <= '0;
            window_done <= 1'b0;
            tap_count   <= '0;
            chain_count <= '0;
            freq_flag   <= 1'b0;
            ratio_flag  <= 1'b0;
            verdict_self_test <= 1'b0;
        end else begin
            window_done <= 1'b0;
            if (restart_window) begin
                cycle_count <= '0;
                tap_start   <= tap_total;
                chain_start <= chain_total;
            end else if (cycle_count == window_last) begin
                cycle_count <= '0;
                tap_start   <= tap_total;
                chain_start <= chain_total;
                window_done <= 1'b1;
                tap_count   <= tap_window;
                chain_count <= chain_window;
                freq_flag   <= !short_window && freq_error;
                ratio_flag  <= !short_window && ratio_error;
                verdict_self_test <= self_test;
            end else
                cycle_count <= cycle_count + 10'd1;
        end

endmodule
