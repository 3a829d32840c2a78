module fourclk_reset_tb;

    logic        ref_clk;
    logic        rst_n;
    logic [15:0] tdc_q;
    logic        tdc_sign;
    logic [17:0] din_high;
    logic [17:0] din_low;
    logic [18:0] dout_3;
    logic [18:0] dout_2;
    logic [18:0] dout_1;
    logic [18:0] dout_0;
    logic [75:0] dout;
    logic [75:0] unknown_bits;
    integer      passed;
    integer      failed;

    assign {din_high, din_low} = {rst_n, 3'd2, 7'd70, 7'd32, tdc_sign, tdc_q, ref_clk};
    assign dout = {dout_3, dout_2, dout_1, dout_0};

    fourclk_cosim dut (
        .din_high(din_high),
        .din_low (din_low),
        .dout_3  (dout_3),
        .dout_2  (dout_2),
        .dout_1  (dout_1),
        .dout_0  (dout_0)
    );

    task check_known(input [8*40-1:0] when);
        integer i;
        begin
            if ($isunknown(dout)) begin
                failed = failed + 1;
                for (i = 0; i < 76; i = i + 1)
                    if (dout[i] === 1'bx || dout[i] === 1'bz)
                        unknown_bits[i] = 1'b1;
                $display("FAIL %0s: dout = %b", when, dout);
            end else
                passed = passed + 1;
        end
    endtask

    // the clock stays unknown until after reset, so that nothing but the
    // asynchronous reset can clear the flops
    initial begin
        passed = 0;
        failed = 0;
        unknown_bits = '0;
        ref_clk = 1'bx;
        rst_n = 1'b1;
        tdc_q = 16'h00ff;
        tdc_sign = 1'b1;
        #2 rst_n = 1'b0;
        #1 check_known("during reset, before any clock");
        ref_clk = 1'b0;
        repeat (3) begin
            #5 ref_clk = 1'b1;
            #5 ref_clk = 1'b0;
        end
        check_known("after clocks in reset");
        #2 rst_n = 1'b1;
        repeat (200) begin
            #3 ref_clk = 1'b1;
            #1 check_known("after a rising edge");
            #1 ref_clk = 1'b0;
            // sweep the TDC word so that every error code reaches the filter
            tdc_q = {tdc_q[14:0], !tdc_q[15]};
            #5;
        end
        $display("reset_unknowns = %0d", $countones(unknown_bits));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "reset test failed");
        $finish(0);
    end

endmodule
