// d_cosim vectors, most significant bit first
//   din  = {rst_n, preset_ilfd[2:0], preset_coarse[6:0], preset_fine[6:0],
//           tdc_sign, tdc_q[15:0], ref_clk}
//   dout = {locked, restart, ilfd_code[2:0], coarse[6:0], fine[63:0]}
// the first node of the input vector is rst_n and the last is ref_clk, and the
// output vector runs from locked down to fine[0]
// the vectors are split into ports of 17 to 32 bits because the vlnggen shim
// shifts a plain int, so bit k of a wider port lands on bit k - 32. Ports of
// one storage class keep their declaration order in the verilated model.
module fourclk_cosim (
    input  logic [17:0] din_high,
    input  logic [17:0] din_low,
    output logic [18:0] dout_3,
    output logic [18:0] dout_2,
    output logic [18:0] dout_1,
    output logic [18:0] dout_0
);

    localparam logic [7:0] KP_DEFAULT = 8'd20;
    localparam logic [7:0] KI_DEFAULT = 8'd2;

    logic [35:0] din;
    logic [75:0] dout;

    logic              rst_n;
    logic [2:0]        preset_ilfd;
    logic [6:0]        preset_coarse;
    logic [6:0]        preset_fine;
    logic              tdc_sign;
    logic [15:0]       tdc_q;
    logic              ref_clk;
    logic              locked;
    logic              restart;
    logic [2:0]        ilfd_code;
    logic [6:0]        coarse;
    logic [63:0]       fine;
    logic [6:0]        fine_code;
    logic signed [5:0] error_half;
    int unsigned       cycle = 0;

    assign din = {din_high, din_low};
    assign {rst_n, preset_ilfd, preset_coarse, preset_fine, tdc_sign, tdc_q, ref_clk} = din;

    fourclk_logic core (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .tdc_q        (tdc_q),
        .tdc_sign     (tdc_sign),
        .preset_ilfd  (preset_ilfd),
        .preset_coarse(preset_coarse),
        .preset_fine  (preset_fine),
        .hold         (1'b0),
        .kp           (KP_DEFAULT),
        .ki           (KI_DEFAULT),
        .locked       (locked),
        .restart      (restart),
        .ilfd_code    (ilfd_code),
        .coarse       (coarse),
        .fine         (fine),
        .fine_code    (fine_code),
        .error_half   (error_half)
    );

    // per-cycle trace on the simulator's output, read by the loop bench
    always_ff @(posedge ref_clk) begin
        cycle <= cycle + 1;
        $display("loop_trace %0d %0d %0d %0d %0d", cycle, rst_n, error_half, fine_code, locked);
    end

    assign dout = {locked, restart, ilfd_code, coarse, fine};
    assign {dout_3, dout_2, dout_1, dout_0} = dout;

endmodule
