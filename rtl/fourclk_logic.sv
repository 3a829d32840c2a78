module fourclk_logic #(
    parameter int RESTART_CYCLES = 4
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic [15:0]       tdc_q,
    input  logic              tdc_sign,
    input  logic [2:0]        preset_ilfd,
    input  logic [6:0]        preset_coarse,
    input  logic [6:0]        preset_fine,
    input  logic              hold,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    output logic              locked,
    output logic              restart,
    output logic [2:0]        ilfd_code,
    output logic [6:0]        coarse,
    output logic [63:0]       fine,
    output logic [6:0]        fine_code,
    output logic signed [5:0] error_half
);

    logic reset_n;
    logic tracking;
    logic saturated;

    fourclk_restart #(
        .RESTART_CYCLES(RESTART_CYCLES)
    ) restart_control (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .reset_n (reset_n),
        .restart (restart),
        .tracking(tracking)
    );

    fourclk_tdc_decode decode (
        .tdc_q     (tdc_q),
        .tdc_sign  (tdc_sign),
        .error_half(error_half),
        .saturated (saturated)
    );

    fourclk_loop_filter filter (
        .ref_clk    (ref_clk),
        .reset_n    (reset_n),
        .restart    (restart),
        .tracking   (tracking),
        .hold       (hold),
        .error_half (error_half),
        .kp         (kp),
        .ki         (ki),
        .preset_fine(preset_fine),
        .fine_code  (fine_code)
    );

    fourclk_thermometer fine_decode (
        .code(fine_code),
        .bits(fine)
    );

    fourclk_lock_detect lock_detect (
        .ref_clk   (ref_clk),
        .reset_n   (reset_n),
        .restart   (restart),
        .tracking  (tracking),
        .hold      (hold),
        .error_half(error_half),
        .saturated (saturated),
        .locked    (locked)
    );

    // first loop: band and tank code come straight from the presets
    assign coarse    = preset_coarse;
    assign ilfd_code = preset_ilfd;

endmodule
