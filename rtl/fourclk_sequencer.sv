module fourclk_sequencer #(
    parameter int BIAS_CYCLES = 200,
    parameter int SETTLE_CYCLES = 4,
    parameter int RESTART_CYCLES = 4,
    parameter int BAND_TAP_EXPECTED = 240,
    parameter int TANK_TAP_SUM = 3840,
    parameter int SUM_CYCLES = 4096,
    parameter int PROBE_CYCLES = 512,
    parameter int PROBE_BANDS = 32,
    parameter int HIGH_SUM = 3917,
    parameter int LOW_SUM = 3763,
    parameter int PROBE_SLACK = 0,
    parameter int CURVE = 2400,
    parameter int FINE_MIDDLE = 32,
    parameter int FINE_MAX = 64
) (
    input  logic        ref_clk,
    input  logic        reset_n,

    input  logic        warm_start,
    input  logic [6:0]  warm_coarse,
    input  logic [6:0]  warm_fine,
    input  logic [2:0]  warm_ilfd,
    input  logic        trust_warm,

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
    input  logic        timeout,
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
    output logic        ilfd_narrow,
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

    typedef enum logic [1:0] {
        CHECK_SUM,
        CHECK_PROBE,
        CHECK_DIVIDE,
        CHECK_EDGE
    } check_t;

    state_t             current;
    check_t             check_step;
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
    logic [6:0]         span;
    logic               warm_pending;
    logic               warm_check;
    logic [7:0]         remaining;
    logic [7:0]         run_mask;
    logic [7:0]         left_after;
    logic [5:0]         probe_bands;
    logic [10:0]        probe_count;
    logic signed [14:0] rise;
    logic signed [14:0] distance_high;
    logic signed [14:0] distance_low;
    logic signed [14:0] distance;
    logic signed [14:0] bend;
    logic               recheck_valid;
    logic [31:0]        product;
    logic [31:0]        multiplicand;
    logic [12:0]        multiplier;
    logic signed [31:0] divisor_step;
    logic [5:0]         bands_high;
    logic [5:0]         bands_low;
    logic [5:0]         band_count;
    logic               dividing_low;
    logic               counting;
    logic               count_armed;
    logic               count_running;
    logic               count_done;
    logic [12:0]        count_cycles;
    logic [12:0]        count_last;
    logic [12:0]        count_start;
    logic [6:0]         rounded;
    logic [6:0]         fine_corrected;
    logic [2:0]         run_start;
    logic [3:0]         run_length;
    logic [2:0]         scan_start;
    logic [3:0]         scan_length;
    logic               closed_loop;
    logic signed [19:0] tap_error;
    logic [7:0]         edge_map;
    logic [7:0]         edges_now;
    logic               held_high;
    logic               fallback;

    assign state = current;

    // longest run of the passing codes not yet rechecked, the lowest of equal runs
    always_comb begin
        run_start   = '0;
        run_length  = '0;
        scan_start  = '0;
        scan_length = '0;
        for (int code = 0; code < 8; code++)
            if (remaining[code]) begin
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

    // an even run has two middle codes, the lower one rechecked first
    assign chosen_code = run_start + 3'((run_length - 4'd1) >> 1) + 3'(upper_middle);
    assign run_mask    = 8'((9'(1) << run_length) - 9'd1) << run_start;
    assign left_after  = remaining & ~run_mask;

    // bands to each window edge
    // 1/f squared is linear in the band, so the linear estimate from the probe's
    // rise is scaled by 1 + 1.5 (f_probe - f_edge) / f, CURVE being f / 1.5 in
    // sum units. a PROBE_SLACK of 9 counts would cover the probe's quantisation
    // and never fall short of an edge, but then lands a band further out.
    assign probe_bands   = (band_result < 7'(PROBE_BANDS)) ? 6'(band_result) : 6'(PROBE_BANDS);
    assign rise          = 15'($signed({1'b0, probe_count, 3'd0}) - $signed({2'd0, tap_sum}));
    assign distance_high = 15'(HIGH_SUM) - $signed({2'd0, tap_sum});
    assign distance_low  = $signed({2'd0, tap_sum}) - 15'(LOW_SUM);
    assign distance      = dividing_low ? distance_low : distance_high;
    assign bend          = dividing_low ? rise + distance_low : rise - distance_high;
    assign divisor_step  = 32'(CURVE) * 32'(rise - 15'(PROBE_SLACK));
    assign recheck_valid = rise > 15'(PROBE_SLACK) && rise < 15'd1024
                           && distance_high < 15'd1024 && distance_low < 15'd1024;

    // codes that held exactly one edge, with the verdict of the window just ended
    assign edges_now = edge_map | ((held_high == ratio_flag) ? 8'(9'(1) << chosen_code) : 8'd0);

    // band correction
    // The long tap count's error (0.78 MHz a count) is scaled by the span of
    // the recheck, so that the band step measured there (band_counts over span
    // bands, 6.25 MHz a count) is subtracted from it with no divider.
    assign tap_error = $signed({7'd0, tap_sum}) - 20'(TANK_TAP_SUM);
    assign band_step = $signed({6'd0, band_counts, 3'd0});
    assign divisor   = {11'd0, span, 2'd0};
    assign rounded   = quotient + 7'((quarters >= (divisor >> 1)) ? 1 : 0);

    always_comb begin
        if (residual > 0)
            fine_corrected = (rounded > 7'(FINE_MIDDLE)) ? 7'd0 : 7'(FINE_MIDDLE) - rounded;
        else
            fine_corrected = (rounded > 7'(FINE_MAX - FINE_MIDDLE)) ? 7'(FINE_MAX) : 7'(FINE_MIDDLE) + rounded;
    end

    // long tap counts
    // One long count is taken instead of adding the eight window counts,
    // because windows a few cycles apart round their counts alike.
    assign counting   = (current == TANK_SEARCH)
                        || (current == RECHECK_HIGH && measuring && (check_step == CHECK_SUM || check_step == CHECK_PROBE));
    assign count_last = (current == RECHECK_HIGH && check_step == CHECK_PROBE) ? 13'(PROBE_CYCLES - 1)
                                                                                : 13'(SUM_CYCLES - 1);

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            count_armed   <= 1'b1;
            count_running <= 1'b0;
            count_done    <= 1'b0;
            count_cycles  <= '0;
            count_start   <= '0;
            tap_sum       <= '0;
            probe_count   <= '0;
        end else begin
            count_done <= 1'b0;
            if (!counting) begin
                count_armed   <= 1'b1;
                count_running <= 1'b0;
                count_cycles  <= '0;
            end else if (count_armed && restart_window) begin
                count_armed   <= 1'b0;
                count_running <= 1'b1;
                count_start   <= tap_total;
            end else if (count_running) begin
                count_cycles <= count_cycles + 13'd1;
                if (count_cycles == count_last) begin
                    count_running <= 1'b0;
                    count_done    <= 1'b1;
                    if (current == RECHECK_HIGH && check_step == CHECK_PROBE)
                        probe_count <= 11'(tap_total - count_start);
                    else
                        tap_sum <= tap_total - count_start;
                end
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
            ilfd_narrow     <= 1'b0;
            pass_map        <= '0;
            upper_middle    <= 1'b0;
            restart_window  <= 1'b0;
            check_step      <= CHECK_SUM;
            warm_pending    <= 1'b0;
            warm_check      <= 1'b0;
            remaining       <= '0;
            product         <= '0;
            multiplicand    <= '0;
            multiplier      <= '0;
            band_count      <= '0;
            bands_high      <= '0;
            bands_low       <= '0;
            dividing_low    <= 1'b0;
            edge_map        <= '0;
            held_high       <= 1'b0;
            fallback        <= 1'b0;
        end else begin
            restart_window <= 1'b0;

            if (manual && current != START) begin
                current         <= MANUAL;
                coarse_code     <= manual_coarse;
                ilfd_register   <= manual_ilfd;
                preset_register <= manual_fine;
                cal_error       <= 1'b0;
                wait_count      <= '0;
                warm_pending    <= 1'b0;
                warm_check      <= 1'b0;
            end else if (start && current != START) begin
                current         <= BAND_SEARCH;
                coarse_code     <= 7'd64;
                search_bit      <= 3'd6;
                preset_register <= 7'(FINE_MIDDLE);
                cal_error       <= 1'b0;
                wait_count      <= '0;
                measuring       <= 1'b0;
                warm_pending    <= 1'b0;
                warm_check      <= 1'b0;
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
                            warm_pending    <= 1'b1;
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
                                band_result  <= coarse_code;
                                remaining    <= {!ratio_flag, pass_map[6:0]};
                                upper_middle <= 1'b0;
                                edge_map     <= '0;
                                fallback     <= 1'b0;
                                warm_check   <= 1'b0;
                                check_step   <= CHECK_PROBE;
                                current      <= RECHECK_HIGH;
                            end else
                                ilfd_register <= ilfd_register + 3'd1;
                        end
                    end

                    // recheck at the window edges
                    RECHECK_HIGH, RECHECK_LOW: begin
                        if (fallback) begin
                            fallback      <= 1'b0;
                            ilfd_register <= chosen_code;
                            coarse_code   <= band_result;
                            ilfd_narrow   <= 1'b1;
                            current       <= CORRECT;
                            dividing      <= 1'b0;
                            wait_count    <= '0;
                        end else if (!warm_check && remaining == '0) begin
                            current     <= CAL_ERROR;
                            cal_error   <= 1'b1;
                            ilfd_narrow <= 1'b0;
                            coarse_code <= band_result;
                        end else if (check_step == CHECK_DIVIDE) begin
                            // product by shift and add, quotient by subtraction
                            if (wait_count == 8'd0) begin
                                if (!recheck_valid) begin
                                    wait_count <= 8'd4;
                                    band_count <= 6'd63;
                                end else if (distance <= 0) begin
                                    wait_count <= 8'd4;
                                    band_count <= '0;
                                end else begin
                                    wait_count   <= 8'd1;
                                    product      <= '0;
                                    multiplicand <= 32'(probe_bands);
                                    multiplier   <= 13'(distance);
                                end
                            end else if ((wait_count == 8'd1 || wait_count == 8'd2) && multiplier != '0) begin
                                if (multiplier[0])
                                    product <= product + multiplicand;
                                multiplicand <= multiplicand << 1;
                                multiplier   <= multiplier >> 1;
                            end else if (wait_count == 8'd1) begin
                                wait_count   <= 8'd2;
                                product      <= '0;
                                multiplicand <= product;
                                multiplier   <= 13'(CURVE) + 13'(bend);
                            end else if (wait_count == 8'd2) begin
                                wait_count <= 8'd3;
                                band_count <= '0;
                            end else if (wait_count == 8'd3 && $signed(product) > 0 && band_count != 6'd63) begin
                                product    <= product - divisor_step;
                                band_count <= band_count + 6'd1;
                            end else if (!dividing_low) begin
                                bands_high   <= band_count;
                                dividing_low <= 1'b1;
                                wait_count   <= '0;
                            end else begin
                                bands_low    <= band_count;
                                dividing_low <= 1'b0;
                                wait_count   <= '0;
                                // An edge out of the bank's reach or an unusable count
                                // leaves no edge to judge, so the widest passing run's
                                // middle is kept and the probe's rise, where usable,
                                // stands in for the band step of the correction.
                                if (bands_high == 6'd63 || band_count == 6'd63
                                    || 7'(bands_high) > band_result || 8'(band_result) + 8'(band_count) > 8'd127)
                                    if (warm_check) begin
                                        current         <= BAND_SEARCH;
                                        coarse_code     <= 7'd64;
                                        search_bit      <= 3'd6;
                                        preset_register <= 7'(FINE_MIDDLE);
                                        warm_check      <= 1'b0;
                                    end else begin
                                        fallback     <= 1'b1;
                                        remaining    <= pass_map;
                                        upper_middle <= 1'b0;
                                        span         <= recheck_valid ? 7'(probe_bands) : 7'd0;
                                        band_counts  <= recheck_valid ? 11'(rise >>> 3) : 11'd0;
                                    end
                                else
                                    check_step <= CHECK_EDGE;
                            end
                        end else if (!measuring) begin
                            if (!warm_check)
                                ilfd_register <= chosen_code;
                            case (check_step)
                                CHECK_SUM:   coarse_code <= band_result;
                                CHECK_PROBE: coarse_code <= band_result - 7'(probe_bands);
                                default:     coarse_code <= (current == RECHECK_HIGH) ? band_result - 7'(bands_high)
                                                                                      : band_result + 7'(bands_low);
                            endcase
                            if (wait_count == 8'(SETTLE_CYCLES - 1)) begin
                                measuring      <= 1'b1;
                                restart_window <= 1'b1;
                            end else
                                wait_count <= wait_count + 8'd1;
                        end else if (check_step != CHECK_EDGE) begin
                            if (count_done) begin
                                measuring  <= 1'b0;
                                wait_count <= '0;
                                if (check_step == CHECK_SUM)
                                    check_step <= CHECK_PROBE;
                                else
                                    check_step <= CHECK_DIVIDE;
                            end
                        end else if (window_done) begin
                            measuring  <= 1'b0;
                            wait_count <= '0;
                            if (warm_check) begin
                                if (ratio_flag) begin
                                    current         <= BAND_SEARCH;
                                    coarse_code     <= 7'd64;
                                    search_bit      <= 3'd6;
                                    preset_register <= 7'(FINE_MIDDLE);
                                    warm_check      <= 1'b0;
                                end else if (current == RECHECK_HIGH) begin
                                    current  <= RECHECK_LOW;
                                    tap_high <= tap_count;
                                end else begin
                                    coarse_code <= band_result;
                                    band_counts <= tap_high - tap_count;
                                    span        <= 7'(bands_high) + 7'(bands_low);
                                    current     <= RESTART;
                                    warm_check  <= 1'b0;
                                end
                            end else if (current == RECHECK_HIGH) begin
                                // the lower edge is judged even after the upper one
                                // fails, so that a code holding it alone is known
                                current   <= RECHECK_LOW;
                                tap_high  <= tap_count;
                                held_high <= !ratio_flag;
                            end else begin
                                coarse_code <= band_result;
                                band_counts <= tap_high - tap_count;
                                span        <= 7'(bands_high) + 7'(bands_low);
                                if (held_high && !ratio_flag) begin
                                    current     <= CORRECT;
                                    dividing    <= 1'b0;
                                    ilfd_narrow <= 1'b0;
                                end else begin
                                    current  <= RECHECK_HIGH;
                                    edge_map <= edges_now;
                                    if (!run_length[0] && !upper_middle)
                                        upper_middle <= 1'b1;
                                    else begin
                                        upper_middle <= 1'b0;
                                        remaining    <= left_after;
                                        // no code held both edges: the widest run of
                                        // one-edge codes, else of passing codes
                                        if (left_after == '0) begin
                                            fallback  <= 1'b1;
                                            remaining <= (edges_now != '0) ? edges_now : pass_map;
                                        end
                                    end
                                end
                            end
                        end
                    end

                    // whole bands first, until the residual is within half a
                    // band, then the residual in fine units by repeated subtraction
                    CORRECT: begin
                        if (wait_count == 8'd0) begin
                            residual   <= tap_error * $signed({13'd0, span});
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

                    // stored codes are rechecked unless trust_warm is set by the last restart cycle
                    RESTART: begin
                        if (wait_count == 8'(RESTART_CYCLES - 1)) begin
                            wait_count     <= '0;
                            restart_window <= 1'b1;
                            warm_pending   <= 1'b0;
                            if (warm_pending && !trust_warm) begin
                                current     <= RECHECK_HIGH;
                                check_step  <= CHECK_SUM;
                                band_result <= coarse_code;
                                warm_check  <= 1'b1;
                                measuring   <= 1'b0;
                            end else
                                current <= ACQUIRE;
                        end else
                            wait_count <= wait_count + 8'd1;
                    end

                    // A loss of lock waits for one whole monitor window at the
                    // held codes before the searches, because the searches reuse
                    // the counters and would drop the window that flags the error.
                    // A narrow code that never locks within the acquisition limit
                    // ends the calibration, because the searches would keep the
                    // same code again and cycle without end.
                    ACQUIRE, TRACK: begin
                        if (timeout && ilfd_narrow) begin
                            current   <= CAL_ERROR;
                            cal_error <= 1'b1;
                        end else if (relock) begin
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
