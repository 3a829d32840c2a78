module fourclk_reset_tb;

    localparam int OUTPUT_BITS = 1 + 16 + 1 + 3 + 7 + 64 + 1 + 4 + 7 + 6 + 1 + 1 + 1 + 1 + 1 + 8 + 11 + 11;
    localparam int WRAPPER_BITS = 76;

    logic        ref_clk;
    logic        rst_n;
    logic [15:0] tdc_q;
    logic        tdc_sign;
    logic        fb_clk;
    logic        tap_clk;
    logic        warm_start;
    logic        reg_we;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;

    logic        reg_clk;
    logic [15:0] reg_rdata;
    logic        restart;
    logic [2:0]  ilfd_code;
    logic [6:0]  coarse;
    logic [63:0] fine;
    logic        locked;
    logic [3:0]  state;
    logic [6:0]  fine_code;
    logic [5:0]  error_half;
    logic        loss_of_lock;
    logic        monitor_freq;
    logic        monitor_ratio;
    logic        cal_error;
    logic        ilfd_narrow;
    logic [7:0]  hops;
    logic [10:0] tap_count;
    logic [10:0] chain_count;

    logic [19:0] din_2;
    logic [19:0] din_1;
    logic [19:0] din_0;
    logic [18:0] dout_3;
    logic [18:0] dout_2;
    logic [18:0] dout_1;
    logic [18:0] dout_0;

    logic [OUTPUT_BITS-1:0]  outputs;
    logic [WRAPPER_BITS-1:0] wrapper_outputs;
    logic [OUTPUT_BITS-1:0]  unknown_outputs;
    logic [WRAPPER_BITS-1:0] unknown_wrapper;
    integer                  passed;
    integer                  failed;

    fourclk_logic dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .tdc_q        (tdc_q),
        .tdc_sign     (tdc_sign),
        .fb_clk       (fb_clk),
        .tap_clk      (tap_clk),
        .warm_start   (warm_start),
        .warm_coarse  (7'd61),
        .warm_fine    (7'd32),
        .warm_ilfd    (3'd3),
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

    assign {din_2, din_1, din_0} = {rst_n, warm_start, 3'd3, 7'd61, 7'd32, reg_we, reg_addr, reg_wdata,
                                    tap_clk, fb_clk, tdc_sign, tdc_q, ref_clk};

    fourclk_cosim #(
        .TRACE(1'b0)
    ) wrapper (
        .din_2 (din_2),
        .din_1 (din_1),
        .din_0 (din_0),
        .dout_3(dout_3),
        .dout_2(dout_2),
        .dout_1(dout_1),
        .dout_0(dout_0)
    );

    assign outputs = {reg_clk, reg_rdata, restart, ilfd_code, coarse, fine, locked, state, fine_code,
                      error_half, loss_of_lock, monitor_freq, monitor_ratio, cal_error, ilfd_narrow, hops,
                      tap_count, chain_count};
    assign wrapper_outputs = {dout_3, dout_2, dout_1, dout_0};

    // reg_clk is the reference itself, so it is judged only once the clock runs
    task check_known(input [8*40-1:0] when, input clock_running);
        integer i;
        begin
            if ($isunknown(outputs[OUTPUT_BITS-2:0]) || (clock_running && $isunknown(reg_clk))
                || $isunknown(wrapper_outputs)) begin
                failed = failed + 1;
                for (i = 0; i < OUTPUT_BITS - (clock_running ? 0 : 1); i = i + 1)
                    if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                        unknown_outputs[i] = 1'b1;
                for (i = 0; i < WRAPPER_BITS; i = i + 1)
                    if (wrapper_outputs[i] === 1'bx || wrapper_outputs[i] === 1'bz)
                        unknown_wrapper[i] = 1'b1;
                $display("FAIL %0s: outputs %b wrapper %b", when, outputs, wrapper_outputs);
            end else
                passed = passed + 1;
        end
    endtask

    // feedback and tap run from the reference edges, 3.1 ns and 4.7 ns late
    always @(posedge ref_clk) begin
        #3.1 fb_clk = 1'b1;
        #1.6 tap_clk = 1'b1;
        #1 fb_clk = 1'b0;
        tap_clk = 1'b0;
    end

    // Every clock stays unknown until after reset, so that nothing but the
    // asynchronous reset can clear the flops. The register address walks over
    // every word so that each read is checked.
    task run_from_reset(input warm);
        begin
            ref_clk = 1'bx;
            fb_clk = 1'bx;
            tap_clk = 1'bx;
            warm_start = warm;
            rst_n = 1'b1;
            #2 rst_n = 1'b0;
            #1 check_known("during reset, before any clock", 1'b0);
            ref_clk = 1'b0;
            fb_clk = 1'b0;
            tap_clk = 1'b0;
            repeat (3) begin
                #5 ref_clk = 1'b1;
                #5 ref_clk = 1'b0;
            end
            check_known("after clocks in reset", 1'b1);
            #2 rst_n = 1'b1;
            repeat (600) begin
                #3 ref_clk = 1'b1;
                #1 check_known("after a rising edge", 1'b1);
                #1 ref_clk = 1'b0;
                // sweep the TDC word so that every error code reaches the filter
                tdc_q = {tdc_q[14:0], !tdc_q[15]};
                reg_addr = reg_addr + 4'd1;
                #1 check_known("after a falling edge", 1'b1);
                #4;
            end
        end
    endtask

    initial begin
        passed = 0;
        failed = 0;
        unknown_outputs = '0;
        unknown_wrapper = '0;
        tdc_q = 16'h00ff;
        tdc_sign = 1'b1;
        reg_we = 1'b0;
        reg_addr = 4'd0;
        reg_wdata = 16'd0;
        run_from_reset(1'b1);
        run_from_reset(1'b0);
        $display("reset_unknowns = %0d", $countones(unknown_outputs) + $countones(unknown_wrapper));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "reset test failed");
        $finish(0);
    end

endmodule
