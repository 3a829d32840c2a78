module fourclk_tdc_decode (
    input  logic [15:0]       tdc_q,
    input  logic              tdc_sign,
    output logic signed [5:0] error_half,
    output logic              saturated
);

    logic [4:0] count;
    logic [5:0] doubled;

    always_comb begin
        count = {4'd0, tdc_sign};
        for (int i = 0; i < 16; i++)
            count = count + {4'd0, tdc_q[i]};
    end

    // half steps, so e = n - 8.5 becomes 2n - 17 and every code is odd
    assign doubled = {count, 1'b0} - 6'd17;

    always_comb begin
        saturated = (count == 5'd0) || (count == 5'd17);
        if (count == 5'd0)
            error_half = -6'sd19;
        else if (count == 5'd17)
            error_half = 6'sd19;
        else
            error_half = doubled;
    end

endmodule
