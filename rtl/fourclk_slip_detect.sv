module fourclk_slip_detect #(
    parameter int WIDTH = 11
) (
    input  logic             ref_clk,
    input  logic             reset_n,
    input  logic             tracking,
    input  logic [WIDTH-1:0] chain_total,
    output logic             slip_slow,
    output logic             slip_fast
);

    logic [WIDTH-1:0]        reference_total;
    logic [WIDTH-1:0]        difference;
    logic [WIDTH-1:0]        difference_last;
    logic signed [WIDTH-1:0] change;
    logic [1:0]              armed_count;
    logic                    armed;

    assign difference = reference_total - chain_total;
    assign change     = $signed(difference - difference_last);
    assign armed      = armed_count == 2'd3;

    // reference edges against feedback edges, armed once the restarted chain
    // has reached the synchronizer
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            reference_total <= '0;
            difference_last <= '0;
            armed_count     <= '0;
        end else begin
            reference_total <= reference_total + 1'b1;
            difference_last <= difference;
            if (!tracking)
                armed_count <= '0;
            else if (!armed)
                armed_count <= armed_count + 2'd1;
        end

    // the reference gaining a cycle means the DCO is slow
    assign slip_slow = armed && (change > 0);
    assign slip_fast = armed && (change < 0);

endmodule
