// d_cosim vectors, most significant bit first
//   din  = {rst_n, warm_start, warm_ilfd[2:0], warm_coarse[6:0], warm_fine[6:0],
//           reg_we, reg_addr[3:0], reg_wdata[15:0], tap_clk, fb_clk,
//           tdc_sign, tdc_q[15:0], ref_clk}
//   dout = {locked, restart, ilfd_code[2:0], coarse[6:0], fine[63:0]}
// the vectors are split into ports of 17 to 32 bits because the vlnggen shim
// shifts a plain int, so bit k of a wider port lands on bit k - 32. Ports of
// one storage class keep their declaration order in the verilated model.
//
// loop_trace fields, one line a reference edge
//   CYCLE RST_N ERROR_HALF FINE_CODE LOCKED COARSE ILFD_CODE STATE LOSS
//   MON_FREQ MON_RATIO CAL_ERROR HOPS TAP_COUNT CHAIN_COUNT ILFD_NARROW
// STATE: 0 start, 1 bias wait, 2 band search, 3 tank-code search,
// 4 recheck high, 5 recheck low, 6 band correction, 7 chain restart,
// 8 acquisition (gear gains), 9 tracking, 10 manual codes, 11 cal_error,
// 12 monitor verdict after a loss of lock
// LOSS is the sticky loss-of-lock bit, MON_FREQ and MON_RATIO the flags of the
// last monitor window, TAP_COUNT and CHAIN_COUNT its counts. ILFD_NARROW comes
// last so that readers of the first fifteen fields keep their positions.
module fourclk_cosim #(
    parameter bit TRACE = 1'b1
) (
    input  logic [19:0] din_2,
    input  logic [19:0] din_1,
    input  logic [19:0] din_0,
    output logic [18:0] dout_3,
    output logic [18:0] dout_2,
    output logic [18:0] dout_1,
    output logic [18:0] dout_0
);

    logic [59:0]       din;
    logic [75:0]       dout;

    logic              rst_n;
    logic              warm_start;
    logic [2:0]        warm_ilfd;
    logic [6:0]        warm_coarse;
    logic [6:0]        warm_fine;
    logic              reg_we;
    logic [3:0]        reg_addr;
    logic [15:0]       reg_wdata;
    logic              tap_clk;
    logic              fb_clk;
    logic              tdc_sign;
    logic [15:0]       tdc_q;
    logic              ref_clk;

    logic              reg_clk;
    logic [15:0]       reg_rdata;
    logic              locked;
    logic              restart;
    logic [2:0]        ilfd_code;
    logic [6:0]        coarse;
    logic [63:0]       fine;
    logic [3:0]        state;
    logic [6:0]        fine_code;
    logic signed [5:0] error_half;
    logic              loss_of_lock;
    logic              monitor_freq;
    logic              monitor_ratio;
    logic              cal_error;
    logic              ilfd_narrow;
    logic [7:0]        hops;
    logic [10:0]       tap_count;
    logic [10:0]       chain_count;
    int unsigned       cycle = 0;

    assign din = {din_2, din_1, din_0};
    assign {rst_n, warm_start, warm_ilfd, warm_coarse, warm_fine, reg_we, reg_addr, reg_wdata,
            tap_clk, fb_clk, tdc_sign, tdc_q, ref_clk} = din;

    fourclk_logic core (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .tdc_q        (tdc_q),
        .tdc_sign     (tdc_sign),
        .fb_clk       (fb_clk),
        .tap_clk      (tap_clk),
        .warm_start   (warm_start),
        .warm_coarse  (warm_coarse),
        .warm_fine    (warm_fine),
        .warm_ilfd    (warm_ilfd),
        .reg_we       (reg_we),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_clk      (reg_clk),
        .reg_rdata    (reg_rdata),
        .restart      (restart),
        .ilfd_code    (ilfd_code),
        .coarse       (coarse),
        .fine         (fine),
        .locked       (locked),
        .state        (state),
        .fine_code    (fine_code),
        .error_half   (error_half),
        .loss_of_lock (loss_of_lock),
        .monitor_freq (monitor_freq),
        .monitor_ratio(monitor_ratio),
        .cal_error    (cal_error),
        .ilfd_narrow  (ilfd_narrow),
        .hops         (hops),
        .tap_count    (tap_count),
        .chain_count  (chain_count)
    );

    // per-cycle trace on the simulator's output, read by the loop benches
    always_ff @(posedge ref_clk) begin
        cycle <= cycle + 1;
        if (TRACE)
            $display("loop_trace %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                     cycle, rst_n, error_half, fine_code, locked, coarse, ilfd_code, state,
                     loss_of_lock, monitor_freq, monitor_ratio, cal_error, hops, tap_count, chain_count,
                     ilfd_narrow);
        // each line leaves whole: ngspice's own notes reach the same log unbuffered
        if (TRACE)
            $fflush();
    end

    assign dout = {locked, restart, ilfd_code, coarse, fine};
    assign {dout_3, dout_2, dout_1, dout_0} = dout;

endmodule
