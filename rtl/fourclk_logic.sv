module fourclk_logic (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic [15:0]       tdc_q,
    input  logic              tdc_sign,
    input  logic              fb_clk,
    input  logic              tap_clk,
    input  logic              warm_start,
    input  logic [6:0]        warm_coarse,
    input  logic [6:0]        warm_fine,
    input  logic [2:0]        warm_ilfd,
    input  logic              reg_we,
    input  logic [3:0]        reg_addr,
    input  logic [15:0]       reg_wdata,
    output logic              reg_clk,
    output logic [15:0]       reg_rdata,
    output logic              restart,
    output logic [2:0]        ilfd_code,
    output logic [6:0]        coarse,
    output logic [63:0]       fine,
    output logic              locked,

    output logic [3:0]        state,
    output logic [6:0]        fine_code,
    output logic signed [5:0] error_half,
    output logic              loss_of_lock,
    output logic              monitor_freq,
    output logic              monitor_ratio,
    output logic              cal_error,
    output logic              ilfd_narrow,
    output logic [7:0]        hops,
    output logic [10:0]       tap_count,
    output logic [10:0]       chain_count
);

    logic        reset_n;
    logic        saturated;
    logic [12:0] tap_total;
    logic [10:0] chain_total;
    logic        slip_slow;
    logic        slip_fast;

    logic        start;
    logic        hold;
    logic        manual;
    logic        relock_request;
    logic        self_test;
    logic        trust_warm;
    logic [6:0]  manual_coarse;
    logic [2:0]  manual_ilfd;
    logic [6:0]  manual_fine;
    logic [7:0]  kp;
    logic [7:0]  ki;
    logic [7:0]  gear_kp;
    logic [7:0]  gear_ki;
    logic [7:0]  gear_cycles;
    logic [5:0]  band_units;
    logic [5:0]  count_units;

    logic        load;
    logic        tracking;
    logic        gear;
    logic        restart_window;
    logic        short_window;
    logic        window_done;
    logic        self_test_active;
    logic        self_test_last;
    logic [6:0]  fine_preset;
    logic [7:0]  pass_map;
    logic [12:0] tap_sum;
    logic [10:0] band_counts;
    logic        hop_up;
    logic        hop_down;
    logic        relock;
    logic        acquire_timeout;
    logic        loss;
    logic        hop_in_lock;
    logic        monitor_state;
    logic        flag_window;
    logic        verdict_self_test;
    logic        verdict_flagged;

    // The register block runs on the buffered reference, and its clock leaves
    // the IP so that the register master launches writes from the same net.
    assign reg_clk = ref_clk;

    fourclk_reset_sync reference_reset (
        .clk    (ref_clk),
        .rst_n  (rst_n),
        .reset_n(reset_n)
    );

    // counters in their own clock domains
    fourclk_gray_counter #(
        .WIDTH         (13),
        .SAMPLE_FALLING(1'b0)
    ) tap_counter (
        .count_clk(tap_clk),
        .rst_n    (rst_n),
        .ref_clk  (ref_clk),
        .reset_n  (reset_n),
        .count    (tap_total)
    );

    fourclk_gray_counter #(
        .SAMPLE_FALLING(1'b1)
    ) chain_counter (
        .count_clk(fb_clk),
        .rst_n    (rst_n),
        .ref_clk  (ref_clk),
        .reset_n  (reset_n),
        .count    (chain_total)
    );

    fourclk_registers registers (
        .reg_clk        (reg_clk),
        .reset_n        (reset_n),
        .reg_we         (reg_we),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_rdata      (reg_rdata),
        .loss_of_lock   (loss_of_lock),
        .start          (start),
        .hold           (hold),
        .manual         (manual),
        .relock         (relock_request),
        .self_test      (self_test),
        .trust_warm     (trust_warm),
        .manual_coarse  (manual_coarse),
        .manual_ilfd    (manual_ilfd),
        .manual_fine    (manual_fine),
        .kp             (kp),
        .ki             (ki),
        .gear_kp        (gear_kp),
        .gear_ki        (gear_ki),
        .gear_cycles    (gear_cycles),
        .band_units     (band_units),
        .count_units    (count_units),
        .locked         (locked),
        .loss_event     (loss),
        .freq_event     (flag_window && !verdict_self_test && monitor_freq),
        .ratio_event    (flag_window && !verdict_self_test && monitor_ratio),
        .self_test_event(flag_window && verdict_self_test && (monitor_freq || monitor_ratio)),
        .hop_event      (hop_in_lock),
        .cal_error      (cal_error),
        .ilfd_narrow    (ilfd_narrow),
        .state          (state),
        .coarse         (coarse),
        .ilfd_code      (ilfd_code),
        .fine_code      (fine_code),
        .hops           (hops),
        .tap_count      (tap_count),
        .chain_count    (chain_count),
        .error_half     (error_half),
        .pass_map       (pass_map),
        .tap_sum        (tap_sum),
        .band_counts    (band_counts)
    );

    fourclk_sequencer sequencer (
        .ref_clk       (ref_clk),
        .reset_n       (reset_n),
        .warm_start    (warm_start),
        .warm_coarse   (warm_coarse),
        .warm_fine     (warm_fine),
        .warm_ilfd     (warm_ilfd),
        .trust_warm    (trust_warm),
        .start         (start),
        .relock_request(relock_request),
        .manual        (manual),
        .manual_coarse (manual_coarse),
        .manual_fine   (manual_fine),
        .manual_ilfd   (manual_ilfd),
        .gear_cycles   (gear_cycles),
        .count_units   (count_units),
        .window_done   (window_done),
        .tap_count     (tap_count),
        .tap_total     (tap_total),
        .ratio_flag    (monitor_ratio),
        .relock        (relock),
        .timeout       (acquire_timeout),
        .hop_up        (hop_up),
        .hop_down      (hop_down),
        .fine_code     (fine_code),
        .state         (state),
        .restart       (restart),
        .load          (load),
        .tracking      (tracking),
        .gear          (gear),
        .restart_window(restart_window),
        .short_window  (short_window),
        .coarse        (coarse),
        .ilfd_code     (ilfd_code),
        .fine_preset   (fine_preset),
        .cal_error     (cal_error),
        .ilfd_narrow   (ilfd_narrow),
        .pass_map      (pass_map),
        .tap_sum       (tap_sum),
        .band_counts   (band_counts)
    );

    // monitor
    // Self-test acts only in closed loop or manual codes, and a change of the
    // bit starts a new window so that no window mixes the two expectations.
    // A window's flags are routed by the mode they were judged under, because
    // a write on the window's last edge changes the bit as the verdict leaves.
    assign monitor_state    = (state == 4'd8) || (state == 4'd9) || (state == 4'd10) || (state == 4'd12);
    assign self_test_active = self_test && monitor_state;
    assign flag_window      = window_done && monitor_state;
    assign verdict_flagged  = window_done && !verdict_self_test && (monitor_freq || monitor_ratio);

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            self_test_last <= 1'b0;
        else
            self_test_last <= self_test_active;

    fourclk_monitor monitor (
        .ref_clk       (ref_clk),
        .reset_n       (reset_n),
        .tap_total     (tap_total[10:0]),
        .chain_total   (chain_total),
        .restart_window(restart_window || (self_test_active != self_test_last)),
        .short_window  (short_window),
        .self_test     (self_test_active),
        .window_done   (window_done),
        .verdict_self_test(verdict_self_test),
        .tap_count     (tap_count),
        .chain_count   (chain_count),
        .freq_flag     (monitor_freq),
        .ratio_flag    (monitor_ratio)
    );

    fourclk_slip_detect slip_detect (
        .ref_clk    (ref_clk),
        .reset_n    (reset_n),
        .tracking   (tracking),
        .chain_total(chain_total),
        .slip_slow  (slip_slow),
        .slip_fast  (slip_fast)
    );

    // loop
    fourclk_tdc_decode decode (
        .tdc_q     (tdc_q),
        .tdc_sign  (tdc_sign),
        .error_half(error_half),
        .saturated (saturated)
    );

    fourclk_loop_filter filter (
        .ref_clk         (ref_clk),
        .reset_n         (reset_n),
        .load            (load),
        .tracking        (tracking),
        .hold            (hold),
        .hop_enable      (!(self_test || hold)),
        .hop_up_allowed  (coarse != 7'd0),
        .hop_down_allowed(coarse != 7'd127),
        .error_half      (error_half),
        .saturated       (saturated),
        .kp              (gear ? gear_kp : kp),
        .ki              (gear ? gear_ki : ki),
        .band_units      (band_units),
        .slip_slow       (slip_slow),
        .slip_fast       (slip_fast),
        .preset_fine     (fine_preset),
        .hop_up          (hop_up),
        .hop_down        (hop_down),
        .fine_code       (fine_code)
    );

    fourclk_thermometer fine_decode (
        .code(fine_code),
        .bits(fine)
    );

    fourclk_lock_detect lock_detect (
        .ref_clk     (ref_clk),
        .reset_n     (reset_n),
        .load        (load),
        .tracking    (tracking),
        .mask        (hold || self_test),
        .error_half  (error_half),
        .saturated   (saturated),
        .hop         (hop_up || hop_down),
        .monitor_flag(verdict_flagged),
        .locked      (locked),
        .loss        (loss),
        .hop_in_lock (hop_in_lock),
        .relock      (relock),
        .timeout     (acquire_timeout)
    );

    // hop count, held at its top
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            hops <= '0;
        else if ((hop_up || hop_down) && hops != 8'hff)
            hops <= hops + 8'd1;

endmodule
