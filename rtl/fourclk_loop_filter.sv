module fourclk_loop_filter #(
    parameter int FINE_MAX = 64,
    parameter int CLAMP_CYCLES = 32
) (
    input  logic              ref_clk,
    input  logic              reset_n,
    input  logic              load,
    input  logic              tracking,
    input  logic              hold,
    input  logic              hop_enable,
    input  logic              hop_up_allowed,
    input  logic              hop_down_allowed,
    input  logic signed [5:0] error_half,
    input  logic              saturated,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    input  logic [5:0]        band_units,
    input  logic              slip_slow,
    input  logic              slip_fast,
    input  logic [6:0]        preset_fine,
    output logic              hop_up,
    output logic              hop_down,
    output logic [6:0]        fine_code
);

    localparam logic signed [19:0] INTEGRAL_MAX = 20'(256 * FINE_MAX);
    localparam logic signed [19:0] HALF = 20'sd128;

    // integral and sum carry 8 fractional bits of a fine code
    logic [14:0]        integral;
    logic [6:0]         fine_register;
    logic [6:0]         preset_clamped;
    logic [5:0]         clamp_count;
    logic signed [19:0] integral_step;
    logic signed [19:0] integral_sum;
    logic signed [19:0] integral_next;
    logic signed [19:0] integral_hop;
    logic signed [19:0] proportional;
    logic signed [19:0] control;
    logic signed [19:0] rounded;
    logic [6:0]         fine_next;
    logic               pushing_up;
    logic               pushing_down;
    logic               top_rail;
    logic               bottom_rail;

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

    always_comb begin
        if (rounded < 0)
            fine_next = '0;
        else if (rounded > 20'(FINE_MAX))
            fine_next = 7'(FINE_MAX);
        else
            fine_next = rounded[6:0];
    end

    // band hop
    // A hop needs a cycle slip with the code on its rail, or an integral held
    // on its clamp while the error keeps pushing outward, because a code on its
    // rail just short of the target never slips.
    // A saturated error is left out of the integral rule, because once the
    // phase wraps its sign says nothing of the frequency.
    assign pushing_up   = (integral == 15'(256 * FINE_MAX)) && (error_half > 0) && !saturated;
    assign pushing_down = (integral == 15'd0) && (error_half < 0) && !saturated;

    // The rail of a slip is judged on the integral as well as the code, because
    // the TDC sign flips as the phase wraps and its proportional kick lifts the
    // code off the rail in the cycle that the slip is seen.
    assign top_rail    = (fine_register == 7'(FINE_MAX)) || (integral == 15'(256 * FINE_MAX));
    assign bottom_rail = (fine_register == 7'd0) || (integral == 15'd0);

    assign hop_up = tracking && hop_enable && hop_up_allowed
                    && ((slip_slow && top_rail)
                        || (pushing_up && clamp_count == 6'(CLAMP_CYCLES - 1)));
    assign hop_down = tracking && hop_enable && hop_down_allowed
                      && ((slip_fast && bottom_rail)
                          || (pushing_down && clamp_count == 6'(CLAMP_CYCLES - 1)));

    // the code moves by one band so that the frequency stays where it was
    always_comb begin
        integral_hop = $signed({5'd0, integral});
        if (hop_up)
            integral_hop = integral_hop - $signed({6'd0, band_units, 8'd0});
        else if (hop_down)
            integral_hop = integral_hop + $signed({6'd0, band_units, 8'd0});
        if (integral_hop < 0)
            integral_hop = '0;
        else if (integral_hop > INTEGRAL_MAX)
            integral_hop = INTEGRAL_MAX;
    end

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            integral      <= '0;
            fine_register <= '0;
            clamp_count   <= '0;
        end else if (load) begin
            integral      <= {preset_clamped, 8'd0};
            fine_register <= preset_clamped;
            clamp_count   <= '0;
        end else if (tracking && !hold) begin
            if (hop_up || hop_down) begin
                integral      <= integral_hop[14:0];
                fine_register <= 7'((integral_hop + HALF) >>> 8);
                clamp_count   <= '0;
            end else begin
                integral      <= integral_next[14:0];
                fine_register <= fine_next;
                if ((pushing_up || pushing_down) && clamp_count != 6'(CLAMP_CYCLES - 1))
                    clamp_count <= clamp_count + 6'd1;
                else if (!(pushing_up || pushing_down))
                    clamp_count <= '0;
            end
        end

    // the preset passes straight through while loading so that the bank
    // holds it from reset on, before the first clock edge
    assign fine_code = load ? preset_clamped : fine_register;

endmodule
