module fourclk_sequencer #(
    parameter int BIAS_CYCLES = 200,
    parameter int SETTLE_CYCLES = 4,
    parameter int RESTART_CYCLES = 4,
    parameter int BAND_TAP_EXPECTED = 240,
    parameter int TANK_TAP_SUM = 3840,
    parameter int SUM_CYCLES = 4096,
    parameter int RECHECK_BANDS = 10,
    parameter int FINE_MIDDLE = 32,
    parameter int FINE_MAX = 64
) (
    input  logic        ref_clk,
    input  logic        reset_n,

    input  logic        warm_start,
    input  logic [6:0]  warm_coarse,
    input  logic [6:0]  warm_fine,
    input  logic [2:0]  warm_ilfd,

    input  logic        start,
    input  logic        relock_request,
    input  logic        manual,
    input  logic [6:0]  manual_coarse,
    input  logic [6:0]  manual_fine,
    input  logic [2:0]  manual_ilfd,
    input  logic [7:0]  gear_cycles,
    input  logic [5:0]  count_units,

    input  logic        window_done,
    input  logic [10:0] tap_count,
    input  logic [12:0] tap_total,
    input  logic        ratio_flag,
    input  logic        relock,
    input  logic        hop_up,
    input  logic        hop_down,
    input  logic [6:0]  fine_code,

    output logic [3:0]  state,
    output logic        restart,
    output logic        load,
    output logic        tracking,
    output logic        gear,
    output logic        restart_window,
    output logic        short_window,
    output logic [6:0]  coarse,
    output logic [2:0]  ilfd_code,
    output logic [6:0]  fine_preset,
    output logic        cal_error,
    output logic [7:0]  pass_map,
    output logic [12:0] tap_sum,
    output logic [10:0] band_counts
);

    typedef enum logic [3:0] {
        START        = 4'd0,
        BIAS_WAIT    = 4'd1,
        BAND_SEARCH  = 4'd2,
        TANK_SEARCH  = 4'd3,
        RECHECK_HIGH = 4'd4,
        RECHECK_LOW  = 4'd5,
        CORRECT      = 4'd6,
        RESTART      = 4'd7,
        ACQUIRE      = 4'd8,
        TRACK        = 4'd9,
        MANUAL       = 4'd10,
        CAL_ERROR    = 4'd11,
        VERDICT      = 4'd12
    } state_t;

    state_t             current;
    logic [7:0]         wait_count;
    logic               measuring;
    logic [2:0]         search_bit;
    logic [6:0]         coarse_code;
    logic [6:0]         band_result;
    logic [2:0]         ilfd_register;
    logic [2:0]         chosen_code;
    logic               upper_middle;
    logic [6:0]         preset_register;
    logic signed [19:0] residual;
    logic signed [19:0] band_step;
    logic [19:0]        quarters;
    logic [19:0]        divisor;
    logic [6:0]         quotient;
    logic               dividing;
    logic [10:0]        tap_high;
    logic [12:0]        sum_start;
    logic [12:0]        sum_cycles;
    logic               sum_running;
    logic [4:0]         span;
    logic [6:0]         rounded;
    logic [6:0]         fine_corrected;
    logic [2:0]         run_start;
    logic [3:0]         run_length;
    logic [2:0]         scan_start;
    logic [3:0]         scan_length;
    logic               closed_loop;
    logic signed [19:0] tap_error;

    assign state = current;

    // longest run of passing tank codes, the first of equal runs
    always_comb begin
        run_start   = '0;
        run_length  = '0;
        scan_start  = '0;
        scan_length = '0;
        for (int code = 0; code < 8; code++)
            if (pass_map[code]) begin
                if (scan_length == 4'd0)
                    scan_start = 3'(code);
                scan_length = scan_length + 4'd1;
                if (scan_length > run_length) begin
                    run_start  = scan_start;
                    run_length = scan_length;
                end
            end else
                scan_length = '0;
    end

    // an even run has two middle codes: the lower one is rechecked first,
    // and the upper one only if the lower fails
    assign chosen_code = run_start + 3'((run_length - 4'd1) >> 1) + 3'(upper_middle);

    // band correction
    // The long tap count's error (0.78 MHz a count) is scaled by the span of
    // the recheck, so that the band step measured there (band_counts over span
    // bands, 6.25 MHz a count) is subtracted from it with no divider.
    assign tap_error = $signed({7'd0, tap_sum}) - 20'(TANK_TAP_SUM);
    assign band_step = $signed({6'd0, band_counts, 3'd0});
    assign divisor   = {13'd0, span, 2'd0};
    assign rounded   = quotient + 7'((quarters >= (divisor >> 1)) ? 1 : 0);

    always_comb begin
        if (residual > 0)
            fine_corrected = (rounded > 7'(FINE_MIDDLE)) ? 7'd0 : 7'(FINE_MIDDLE) - rounded;
        else
            fine_corrected = (rounded > 7'(FINE_MAX - FINE_MIDDLE)) ? 7'(FINE_MAX) : 7'(FINE_MIDDLE) + rounded;
    end

    // tap count over 4096 reference cycles of the tank-code search
    // One long count is taken instead of adding the eight window counts,
    // because windows a few cycles apart round their counts alike.
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            sum_running <= 1'b0;
            sum_cycles  <= '0;
            sum_start   <= '0;
            tap_sum     <= '0;
        end else if (current != TANK_SEARCH) begin
            sum_running <= 1'b0;
            sum_cycles  <= '0;
        end else if (!sum_running && sum_cycles == '0 && restart_window) begin
            sum_running <= 1'b1;
            sum_start   <= tap_total;
        end else if (sum_running) begin
            sum_cycles <= sum_cycles + 13'd1;
            if (sum_cycles == 13'(SUM_CYCLES - 1)) begin
                sum_running <= 1'b0;
                tap_sum     <= tap_total - sum_start;
            end
        end

    // codes
    // The stored codes reach the banks while the sequencer still waits in
    // start, so that the bank holds them from reset on.
    always_comb begin
        if (current == START && warm_start) begin
            coarse      = warm_coarse;
            ilfd_code   = warm_ilfd;
            fine_preset = warm_fine;
        end else begin
            coarse      = coarse_code;
            ilfd_code   = ilfd_register;
            fine_preset = preset_register;
        end
    end

    assign closed_loop  = (current == ACQUIRE) || (current == TRACK);
    assign load         = !closed_loop;
    assign gear         = (current == ACQUIRE) && (wait_count < gear_cycles);
    assign short_window = current == BAND_SEARCH;
    assign restart      = (current == START) || (current == BIAS_WAIT) || (current == BAND_SEARCH)
                          || (current == CORRECT) || (current == RESTART) || (current == CAL_ERROR);

    // the TDC word read on the first edge after the restart falls still holds
    // a comparison from before the restart and is skipped
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            tracking <= 1'b0;
        else
            tracking <= closed_loop;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            current         <= START;
            wait_count      <= '0;
            measuring       <= 1'b0;
            search_bit      <= '0;
            coarse_code     <= 7'd64;
            band_result     <= 7'd64;
            ilfd_register   <= 3'd4;
            preset_register <= 7'(FINE_MIDDLE);
            residual        <= '0;
            quarters        <= '0;
            quotient        <= '0;
            dividing        <= 1'b0;
            tap_high        <= '0;
            band_counts     <= '0;
            span            <= '0;
            cal_error       <= 1'b0;
            pass_map        <= '0;
            upper_middle    <= 1'b0;
            restart_window  <= 1'b0;
        end else begin
            restart_window <= 1'b0;

            if (manual && current != START) begin
                current         <= MANUAL;
                coarse_code     <= manual_coarse;
                ilfd_register   <= manual_ilfd;
                preset_register <= manual_fine;
                cal_error       <= 1'b0;
                wait_count      <= '0;
            end else if (start && current != START) begin
                current         <= BAND_SEARCH;
                coarse_code     <= 7'd64;
                search_bit      <= 3'd6;
                preset_register <= 7'(FINE_MIDDLE);
                cal_error       <= 1'b0;
                wait_count      <= '0;
                measuring       <= 1'b0;
            end else if (relock_request && closed_loop) begin
                current         <= RESTART;
                preset_register <= fine_code;
                wait_count      <= '0;
            end else
                case (current)
                    START: begin
                        wait_count <= '0;
                        if (warm_start) begin
                            coarse_code     <= warm_coarse;
                            ilfd_register   <= warm_ilfd;
                            preset_register <= warm_fine;
                            current         <= RESTART;
                            // reset release plus this edge count as the first restart cycle
                            wait_count      <= 8'd1;
                        end else
                            current <= BIAS_WAIT;
                    end

                    BIAS_WAIT: begin
                        if (wait_count == 8'(BIAS_CYCLES - 1)) begin
                            current     <= BAND_SEARCH;
                            coarse_code <= 7'd64;
                            search_bit  <= 3'd6;
                            wait_count  <= '0;
                            measuring   <= 1'b0;
                        end else
                            wait_count <= wait_count + 8'd1;
                    end

                    // binary search, a higher band code being a lower frequency
                    BAND_SEARCH: begin
                        if (!measuring) begin
                            if (wait_count == 8'(SETTLE_CYCLES - 1)) begin
                                measuring      <= 1'b1;
                                restart_window <= 1'b1;
                            end else
                                wait_count <= wait_count + 8'd1;
                        end else if (window_done) begin
                            measuring  <= 1'b0;
                            wait_count <= '0;
                            if (tap_count <= 11'(BAND_TAP_EXPECTED))
                                coarse_code[search_bit] <= 1'b0;
                            if (search_bit == 3'd0) begin
                                current       <= TANK_SEARCH;
                                ilfd_register <= 3'd0;
                                pass_map      <= '0;
                                upper_middle  <= 1'b0;
                            end else begin
                                search_bit                  <= search_bit - 3'd1;
                                coarse_code[search_bit - 1] <= 1'b1;
                            end
                        end
                    end

                    TANK_SEARCH: begin
                        if (!measuring) begin
                            if (wait_count == 8'(SETTLE_CYCLES - 1)) begin
                                measuring      <= 1'b1;
                                restart_window <= 1'b1;
                            end else
                                wait_count <= wait_count + 8'd1;
                        end else if (window_done) begin
                            measuring               <= 1'b0;
                            wait_count              <= '0;
                            pass_map[ilfd_register] <= !ratio_flag;
                            if (ilfd_register == 3'd7) begin
                                band_result <= coarse_code;
                                current     <= RECHECK_HIGH;
                            end else
                                ilfd_register <= ilfd_register + 3'd1;
                        end
                    end

                    // the chosen code must hold the chain with the DCO moved
                    // about 1.5 % up and down, which a free-running tank cannot
                    RECHECK_HIGH, RECHECK_LOW: begin
                        if (run_length == 4'd0) begin
                            current   <= CAL_ERROR;
                            cal_error <= 1'b1;
                        end else if (!measuring) begin
                            ilfd_register <= chosen_code;
                            if (current == RECHECK_HIGH)
                                coarse_code <= (band_result < 7'(RECHECK_BANDS)) ? 7'd0
                                               : band_result - 7'(RECHECK_BANDS);
                            else
                                coarse_code <= (band_result > 7'(127 - RECHECK_BANDS)) ? 7'd127
                                               : band_result + 7'(RECHECK_BANDS);
                            if (wait_count == 8'(SETTLE_CYCLES - 1)) begin
                                measuring      <= 1'b1;
                                restart_window <= 1'b1;
                            end else
                                wait_count <= wait_count + 8'd1;
                        end else if (window_done) begin
                            measuring  <= 1'b0;
                            wait_count <= '0;
                            if (ratio_flag && !run_length[0] && !upper_middle) begin
                                current      <= RECHECK_HIGH;
                                upper_middle <= 1'b1;
                            end else if (ratio_flag) begin
                                current     <= CAL_ERROR;
                                cal_error   <= 1'b1;
                                coarse_code <= band_result;
                            end else if (current == RECHECK_HIGH) begin
                                current  <= RECHECK_LOW;
                                tap_high <= tap_count;
                                span     <= 5'(band_result - coarse_code);
                            end else begin
                                current     <= CORRECT;
                                coarse_code <= band_result;
                                band_counts <= tap_high - tap_count;
                                span        <= span + 5'(coarse_code - band_result);
                                dividing    <= 1'b0;
                            end
                        end
                    end

                    // whole bands first, until the residual is within half a
                    // band, then the residual in fine units by repeated subtraction
                    CORRECT: begin
                        if (wait_count == 8'd0) begin
                            residual   <= tap_error * $signed({15'd0, span});
                            wait_count <= 8'd1;
                        end else if (!dividing) begin
                            if (residual > (band_step >>> 1) && coarse_code != 7'd127 && band_counts != '0) begin
                                coarse_code <= coarse_code + 7'd1;
                                residual    <= residual - band_step;
                            end else if (residual < -(band_step >>> 1) && coarse_code != 7'd0
                                         && band_counts != '0) begin
                                coarse_code <= coarse_code - 7'd1;
                                residual    <= residual + band_step;
                            end else begin
                                dividing <= 1'b1;
                                quotient <= '0;
                                quarters <= 20'((residual < 0 ? -residual : residual)
                                                * $signed({14'd0, count_units}));
                            end
                        end else if (quarters >= divisor && quotient != 7'd64 && divisor != '0)
                        begin
                            quarters <= quarters - divisor;
                            quotient <= quotient + 7'd1;
                        end else begin
                            preset_register <= fine_corrected;
                            current         <= RESTART;
                            wait_count      <= 8'd0;
                            dividing        <= 1'b0;
                        end
                    end

                    RESTART: begin
                        if (wait_count == 8'(RESTART_CYCLES - 1)) begin
                            current        <= ACQUIRE;
                            wait_count     <= '0;
                            restart_window <= 1'b1;
                        end else
                            wait_count <= wait_count + 8'd1;
                    end

                    // A loss of lock waits for one whole monitor window at the
                    // held codes before the searches, because the searches reuse
                    // the counters and would drop the window that flags the error.
                    ACQUIRE, TRACK: begin
                        if (relock) begin
                            current         <= VERDICT;
                            preset_register <= fine_code;
                            wait_count      <= '0;
                            restart_window  <= 1'b1;
                        end else if (hop_up || hop_down) begin
                            coarse_code    <= hop_up ? coarse_code - 7'd1 : coarse_code + 7'd1;
                            current        <= ACQUIRE;
                            wait_count     <= '0;
                            restart_window <= 1'b1;
                        end else if (current == ACQUIRE && tracking) begin
                            if (wait_count + 8'd1 >= gear_cycles)
                                current <= TRACK;
                            else
                                wait_count <= wait_count + 8'd1;
                        end
                    end

                    MANUAL: begin
                        coarse_code     <= manual_coarse;
                        ilfd_register   <= manual_ilfd;
                        preset_register <= manual_fine;
                        if (!manual) begin
                            current    <= RESTART;
                            wait_count <= '0;
                        end
                    end

                    VERDICT: begin
                        if (window_done) begin
                            current         <= BAND_SEARCH;
                            coarse_code     <= 7'd64;
                            search_bit      <= 3'd6;
                            wait_count      <= '0;
                            measuring       <= 1'b0;
                            preset_register <= 7'(FINE_MIDDLE);
                        end
                    end

                    CAL_ERROR: ;

                    default: current <= START;
                endcase
        end

endmodule
