// register map, 16-bit words on reg_clk
//
// | addr | name        | bits  | field          | access | reset |
// |------|-------------|-------|----------------|--------|-------|
// | 0    | control     | 0     | start          | w1     | 0     |
// |      |             | 1     | hold           | rw     | 0     |
// |      |             | 2     | manual         | rw     | 0     |
// |      |             | 3     | relock         | w1     | 0     |
// |      |             | 4     | self_test      | rw     | 0     |
// |      |             | 5     | trust_warm     | rw     | 0     |
// | 1    | status      | 0     | locked         | r      | 0     |
// |      |             | 1     | loss_of_lock   | r w1c  | 0     |
// |      |             | 2     | monitor_freq   | r w1c  | 0     |
// |      |             | 3     | monitor_ratio  | r w1c  | 0     |
// |      |             | 4     | cal_error      | r      | 0     |
// |      |             | 5     | self_test_flag | r w1c  | 0     |
// |      |             | 6     | hop_in_lock    | r w1c  | 0     |
// |      |             | 7     | ilfd_narrow    | r      | 0     |
// |      |             | 11:8  | state          | r      | 0     |
// | 2    | manual      | 6:0   | manual_coarse  | rw     | 64    |
// |      |             | 10:8  | manual_ilfd    | rw     | 4     |
// | 3    | manual_fine | 6:0   | manual_fine    | rw     | 32    |
// | 4    | gains       | 7:0   | kp (u4.4)      | rw     | 20    |
// |      |             | 15:8  | ki (u1.7)      | rw     | 2     |
// | 5    | gear_gains  | 7:0   | gear_kp (u4.4) | rw     | 64    |
// |      |             | 15:8  | gear_ki (u1.7) | rw     | 32    |
// | 6    | gear        | 7:0   | gear_cycles    | rw     | 64    |
// |      |             | 13:8  | band_units     | rw     | 36    |
// | 7    | calibration | 5:0   | count_units    | rw     | 25    |
// | 8    | codes       | 6:0   | coarse         | r      | 64    |
// |      |             | 10:8  | ilfd_code      | r      | 4     |
// | 9    | fine        | 6:0   | fine_code      | r      | 32    |
// |      |             | 15:8  | hops           | r      | 0     |
// | 10   | tap_count   | 10:0  | tap_count      | r      | 0     |
// | 11   | chain_count | 10:0  | chain_count    | r      | 0     |
// | 12   | tdc         | 5:0   | error_half     | r      | 0     |
// | 13   | search      | 7:0   | pass_map       | r      | 0     |
// | 14   | tap_sum     | 12:0  | tap_sum        | r      | 0     |
// | 15   | band_counts | 10:0  | band_counts    | r      | 0     |
//
// Unlisted bits read as zero.
module fourclk_registers (
    input  logic        reg_clk,
    input  logic        reset_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        loss_of_lock,

    output logic        start,
    output logic        hold,
    output logic        manual,
    output logic        relock,
    output logic        self_test,
    output logic        trust_warm,
    output logic [6:0]  manual_coarse,
    output logic [2:0]  manual_ilfd,
    output logic [6:0]  manual_fine,
    output logic [7:0]  kp,
    output logic [7:0]  ki,
    output logic [7:0]  gear_kp,
    output logic [7:0]  gear_ki,
    output logic [7:0]  gear_cycles,
    output logic [5:0]  band_units,
    output logic [5:0]  count_units,

    input  logic        locked,
    input  logic        loss_event,
    input  logic        freq_event,
    input  logic        ratio_event,
    input  logic        self_test_event,
    input  logic        hop_event,
    input  logic        cal_error,
    input  logic        ilfd_narrow,
    input  logic [3:0]  state,
    input  logic [6:0]  coarse,
    input  logic [2:0]  ilfd_code,
    input  logic [6:0]  fine_code,
    input  logic [7:0]  hops,
    input  logic [10:0] tap_count,
    input  logic [10:0] chain_count,
    input  logic [5:0]  error_half,
    input  logic [7:0]  pass_map,
    input  logic [12:0] tap_sum,
    input  logic [10:0] band_counts
);

    logic monitor_freq;
    logic monitor_ratio;
    logic self_test_flag;
    logic hop_in_lock;
    logic write_control;
    logic write_status;

    assign write_control = reg_we && reg_addr == 4'd0;
    assign write_status  = reg_we && reg_addr == 4'd1;

    // control and settings
    always_ff @(posedge reg_clk or negedge reset_n)
        if (!reset_n) begin
            start         <= 1'b0;
            hold          <= 1'b0;
            manual        <= 1'b0;
            relock        <= 1'b0;
            self_test     <= 1'b0;
            trust_warm    <= 1'b0;
            manual_coarse <= 7'd64;
            manual_ilfd   <= 3'd4;
            manual_fine   <= 7'd32;
            kp            <= 8'd20;
            ki            <= 8'd2;
            gear_kp       <= 8'd64;
            gear_ki       <= 8'd32;
            gear_cycles   <= 8'd64;
            band_units    <= 6'd36;
            count_units   <= 6'd25;
        end else begin
            start  <= write_control && reg_wdata[0];
            relock <= write_control && reg_wdata[3];
            if (write_control) begin
                hold       <= reg_wdata[1];
                manual     <= reg_wdata[2];
                self_test  <= reg_wdata[4];
                trust_warm <= reg_wdata[5];
            end
            if (reg_we)
                case (reg_addr)
                    4'd2: begin
                        manual_coarse <= reg_wdata[6:0];
                        manual_ilfd   <= reg_wdata[10:8];
                    end
                    4'd3: manual_fine <= reg_wdata[6:0];
                    4'd4: {ki, kp} <= reg_wdata;
                    4'd5: {gear_ki, gear_kp} <= reg_wdata;
                    4'd6: begin
                        gear_cycles <= reg_wdata[7:0];
                        band_units  <= reg_wdata[13:8];
                    end
                    4'd7: count_units <= reg_wdata[5:0];
                    default: ;
                endcase
        end

    // sticky status, a new event winning over a clear in the same cycle
    always_ff @(posedge reg_clk or negedge reset_n)
        if (!reset_n) begin
            loss_of_lock   <= 1'b0;
            monitor_freq   <= 1'b0;
            monitor_ratio  <= 1'b0;
            self_test_flag <= 1'b0;
            hop_in_lock    <= 1'b0;
        end else begin
            loss_of_lock   <= loss_event      || (loss_of_lock   && !(write_status && reg_wdata[1]));
            monitor_freq   <= freq_event      || (monitor_freq   && !(write_status && reg_wdata[2]));
            monitor_ratio  <= ratio_event     || (monitor_ratio  && !(write_status && reg_wdata[3]));
            self_test_flag <= self_test_event || (self_test_flag && !(write_status && reg_wdata[5]));
            hop_in_lock    <= hop_event       || (hop_in_lock    && !(write_status && reg_wdata[6]));
        end

    // read
    always_comb
        case (reg_addr)
            4'd0:    reg_rdata = {10'd0, trust_warm, self_test, 1'b0, manual, hold, 1'b0};
            4'd1:    reg_rdata = {4'd0, state, ilfd_narrow, hop_in_lock, self_test_flag, cal_error,
                                  monitor_ratio, monitor_freq, loss_of_lock, locked};
            4'd2:    reg_rdata = {5'd0, manual_ilfd, 1'b0, manual_coarse};
            4'd3:    reg_rdata = {9'd0, manual_fine};
            4'd4:    reg_rdata = {ki, kp};
            4'd5:    reg_rdata = {gear_ki, gear_kp};
            4'd6:    reg_rdata = {2'd0, band_units, gear_cycles};
            4'd7:    reg_rdata = {10'd0, count_units};
            4'd8:    reg_rdata = {5'd0, ilfd_code, 1'b0, coarse};
            4'd9:    reg_rdata = {hops, 1'b0, fine_code};
            4'd10:   reg_rdata = {5'd0, tap_count};
            4'd11:   reg_rdata = {5'd0, chain_count};
            4'd12:   reg_rdata = {10'd0, error_half};
            4'd13:   reg_rdata = {8'd0, pass_map};
            4'd14:   reg_rdata = {3'd0, tap_sum};
            4'd15:   reg_rdata = {5'd0, band_counts};
            default: reg_rdata = '0;
        endcase

endmodule
