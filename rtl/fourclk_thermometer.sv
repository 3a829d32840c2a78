module fourclk_thermometer (
    input  logic [6:0]  code,
    output logic [63:0] bits
);

    always_comb
        for (int i = 0; i < 64; i++)
            bits[i] = (7'(i) < code);

endmodule
