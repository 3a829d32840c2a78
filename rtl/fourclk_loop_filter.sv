module fourclk_loop_filter #(
    parameter int FINE_MAX = 64
) (
    input  logic              ref_clk,
    input  logic              reset_n,
    input  logic              restart,
    input  logic              tracking,
    input  logic              hold,
    input  logic signed [5:0] error_half,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    input  logic [6:0]        preset_fine,
    output logic [6:0]        fine_code
);

    localparam logic signed [19:0] INTEGRAL_MAX = 20'(256 * FINE_MAX);
    localparam logic signed [19:0] HALF = 20'sd128;

    // integral and sum carry 8 fractional bits of a fine code
    logic [14:0]        integral;
    logic [6:0]         fine_register;
    logic [6:0]         preset_clamped;
    logic signed [19:0] integral_step;
    logic signed [19:0] integral_sum;
    logic signed [19:0] integral_next;
    logic signed [19:0] proportional;
    logic signed [19:0] control;
    logic signed [19:0] rounded;
    logic [6:0]         rounded_code;
    logic [6:0]         fine_next;

    assign preset_clamped = (preset_fine > 7'(FINE_MAX)) ? 7'(FINE_MAX) : preset_fine;

    // gains
    // ki is u1.7 and kp is u4.4 in codes per TDC step, while the error is in
    // half steps, so ki * e lands on the integral LSB and kp * e needs 3 more bits
    assign integral_step = $signed({12'd0, ki}) * 20'(error_half);
    assign proportional  = ($signed({12'd0, kp}) * 20'(error_half)) <<< 3;

    // anti-windup
    assign integral_sum = $signed({5'd0, integral}) + integral_step;

    always_comb begin
        if (integral_sum < 0)
            integral_next = '0;
        else if (integral_sum > INTEGRAL_MAX)
            integral_next = INTEGRAL_MAX;
        else
            integral_next = integral_sum;
    end

    // round and clamp
    assign control = integral_next + proportional;
    assign rounded = (control + HALF) >>> 8;
    assign rounded_code = rounded[6:0];

    always_comb begin
        if (rounded < 0)
            fine_next = '0;
        else if (rounded > 20'sd64)
            fine_next = 7'(FINE_MAX);
        else
            fine_next = rounded_code;
    end

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            integral      <= '0;
            fine_register <= '0;
        end else if (restart) begin
            integral      <= {preset_clamped, 8'd0};
            fine_register <= preset_clamped;
        end else if (tracking && !hold) begin
            integral      <= integral_next[14:0];
            fine_register <= fine_next;
        end

    // the preset passes straight through during restart so that the bank
    // holds it from reset on, before the first clock edge
    assign fine_code = restart ? preset_clamped : fine_register;

endmodule
