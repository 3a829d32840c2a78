module fourclk_tb;

    localparam real REFERENCE_PERIOD = 10.0e-9;
    localparam real DCO_TARGET = 3.0e9;
    localparam int  FINE_MIDDLE = 32;
    localparam int  COLD_LOCK_LIMIT = 10000;
    localparam int  WARM_LOCK_LIMIT = 120;

    localparam int STATE_START = 0;
    localparam int STATE_BIAS = 1;
    localparam int STATE_BAND = 2;
    localparam int STATE_TANK = 3;
    localparam int STATE_RECHECK_HIGH = 4;
    localparam int STATE_RECHECK_LOW = 5;
    localparam int STATE_CORRECT = 6;
    localparam int STATE_RESTART = 7;
    localparam int STATE_ACQUIRE = 8;
    localparam int STATE_TRACK = 9;
    localparam int STATE_MANUAL = 10;
    localparam int STATE_CAL_ERROR = 11;
    localparam int STATE_VERDICT = 12;

    logic              ref_clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [15:0]       tdc_q = '0;
    logic              tdc_sign = 1'b0;
    logic              fb_clk = 1'b0;
    logic              tap_clk = 1'b0;
    logic              warm_start = 1'b1;
    logic [6:0]        warm_coarse = 7'd61;
    logic [6:0]        warm_fine = 7'd32;
    logic [2:0]        warm_ilfd = 3'd3;
    logic              reg_we = 1'b0;
    logic [3:0]        reg_addr = '0;
    logic [15:0]       reg_wdata = '0;
    logic              reg_clk;
    logic [15:0]       reg_rdata;
    logic              restart;
    logic [2:0]        ilfd_code;
    logic [6:0]        coarse;
    logic [63:0]       fine;
    logic              locked;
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
    logic [19:0]       din_2;
    logic [19:0]       din_1;
    logic [19:0]       din_0;
    logic [18:0]       dout_3;
    logic [18:0]       dout_2;
    logic [18:0]       dout_1;
    logic [18:0]       dout_0;

    int    passed = 0;
    int    failed = 0;
    int    cases = 0;
    int    case_failed_start = 0;
    string case_name;
    string misses[$];

    // cycle model of the analog blocks
    real corner_top_hz;
    real corner_delta;
    real corner_fine_hz;
    real tdc_step;
    real ilfd_free_hz[8];
    real ilfd_range_hz[8];
    real drift_hz = 0.0;
    real search_offset_hz = 0.0;
    real phase_start = 0.0;
    real tap_phase = 0.0;
    real chain_phase = 0.0;
    real output_hz = 1.0e9;
    real dco_now_hz = 3.0e9;
    bit  model_on = 1'b0;
    bit  chain_running = 1'b0;
    bit  ilfd_held = 1'b1;
    bit  trust_stored = 1'b1;
    int  wrapper_mismatches = 0;

    always #5 ref_clk = !ref_clk;

    fourclk_logic dut (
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

    // the wrapper runs beside the core on the same inputs
    assign {din_2, din_1, din_0} = {rst_n, warm_start, warm_ilfd, warm_coarse, warm_fine,
                                    reg_we, reg_addr, reg_wdata, tap_clk, fb_clk,
                                    tdc_sign, tdc_q, ref_clk};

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

    always @(negedge ref_clk)
        if ({dout_3, dout_2, dout_1, dout_0} !== {locked, restart, ilfd_code, coarse, fine})
            wrapper_mismatches++;

    // checks and cases
    task automatic check(input bit condition, input string what);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: %s", case_name, $time, what);
        end
    endtask

    task automatic begin_case(input string name);
        cases++;
        case_name = name;
        $display("case %s: begin", name);
        case_failed_start = failed;
        wrapper_mismatches = 0;
    endtask

    task automatic end_case();
        check(wrapper_mismatches == 0, $sformatf("wrapper output differs on %0d edges", wrapper_mismatches));
        if (failed == case_failed_start)
            $display("case %s: pass", case_name);
        else begin
            $display("case %s: miss, %0d failed checks", case_name, failed - case_failed_start);
            misses.push_back(case_name);
        end
    endtask

    // band tables
    // A band follows f cubed because its capacitance step is fixed, and the fine
    // unit is given at 3.0 GHz and scales the same way.
    task automatic set_corner(input string corner);
        real shift;
        real range;
        case (corner)
            "slow": begin
                corner_top_hz  = 3.18e9;
                corner_delta   = 0.0038;
                corner_fine_hz = 133.0e3;
                tdc_step       = 9.0e-12;
                shift          = -0.02;
                range          = 36.0e6;
            end
            "fast": begin
                corner_top_hz  = 3.42e9;
                corner_delta   = 0.0031;
                corner_fine_hz = 120.0e3;
                tdc_step       = 6.0e-12;
                shift          = 0.02;
                range          = 36.0e6;
            end
            default: begin
                corner_top_hz  = 3.30e9;
                corner_delta   = 0.44 / 127.0;
                corner_fine_hz = 115.0e3;
                tdc_step       = 7.5e-12;
                shift          = 0.0;
                range          = 40.0e6;
            end
        endcase
        // tank codes 2.75 % apart, code 0 the highest
        for (int code = 0; code < 8; code++) begin
            ilfd_free_hz[code]  = 1.0e9 * (1.0 + shift) * (1.0 + 0.0275 * (3.5 - code));
            ilfd_range_hz[code] = range;
        end
        drift_hz = 0.0;
        search_offset_hz = 0.0;
    endtask

    function automatic real band_hz(input int code);
        return corner_top_hz / $sqrt(1.0 + code * corner_delta);
    endfunction

    function automatic real dco_hz(input int code, input int fine_units);
        real band = band_hz(code);
        real scale = band / DCO_TARGET;
        return band + corner_fine_hz * scale * scale * scale * (fine_units - FINE_MIDDLE);
    endfunction

    // band whose middle lies nearest a frequency
    function automatic int band_for(input real frequency);
        int  best = 0;
        real best_error = 1.0e12;
        for (int code = 0; code < 128; code++)
            if ((band_hz(code) > frequency ? band_hz(code) - frequency : frequency - band_hz(code)) < best_error) begin
                best = code;
                best_error = band_hz(code) > frequency ? band_hz(code) - frequency : frequency - band_hz(code);
            end
        return best;
    endfunction

    function automatic real band_step_hz(input int code);
        return band_hz(code) - band_hz(code + 1);
    endfunction

    // TDC
    // tap i of 0..16 is high when the feedback edge is later than the
    // reference by more than (i - 8) steps, and tap 8 is the sign
    task automatic set_taps(input bit [16:0] taps);
        tdc_q    = {taps[16:9], taps[7:0]};
        tdc_sign = taps[8];
    endtask

    function automatic bit [16:0] quantise(input real phase_error);
        bit [16:0] taps;
        for (int i = 0; i < 17; i++)
            taps[i] = phase_error > (i - 8) * tdc_step;
        return taps;
    endfunction

    // n taps high, scattered so that the decode must count, not scan
    function automatic bit [16:0] scattered(input int count, input int seed);
        bit [16:0] taps = '0;
        int        placed = 0;
        int        position = seed % 17;
        while (placed < count) begin
            if (!taps[position]) begin
                taps[position] = 1'b1;
                placed++;
            end
            position = (position + 7) % 17;
        end
        return taps;
    endfunction

    function automatic int expected_error(input int count);
        if (count == 0)
            return -19;
        if (count == 17)
            return 19;
        return 2 * count - 17;
    endfunction

    function automatic bit [16:0] taps_for_error(input int half_steps);
        int count = (half_steps == -19) ? 0 : (half_steps == 19) ? 17 : (half_steps + 17) / 2;
        return scattered(count, 3);
    endfunction

    // feedback and tap edges, as short pulses at computed times
    task automatic pulse_fb(input real delay);
        if (delay < 0.0)
            delay = 0.0;
        fork
            begin
                #(delay);
                fb_clk = 1'b1;
                #0.3;
                fb_clk = 1'b0;
            end
        join_none
    endtask

    task automatic pulse_tap(input real delay);
        if (delay < 0.0)
            delay = 0.0;
        fork
            begin
                #(delay);
                tap_clk = 1'b1;
                #0.3;
                tap_clk = 1'b0;
            end
        join_none
    endtask

    // One step a reference cycle, 1 ps after the edge: the TDC compares the
    // feedback with this edge, then the codes just written set the DCO until
    // the next edge. The ILFD follows a third of the DCO inside its lock range
    // and runs free outside it, and the chain counts its output by ten.
    always @(posedge ref_clk) begin
        #0.001;
        if (model_on) begin
            real residual;
            real phase_error;
            real input_hz;
            real tap_next;
            real chain_next;
            real band_search_offset;

            if (!chain_running)
                set_taps('1);
            else begin
                residual = chain_phase - 10.0 * $floor(chain_phase / 10.0);
                phase_error = (residual < 5.0) ? -residual / output_hz : (10.0 - residual) / output_hz;
                set_taps(quantise(phase_error));
            end

            band_search_offset = (state == STATE_BAND) ? search_offset_hz : 0.0;
            dco_now_hz = dco_hz(coarse, fine_code) + drift_hz + band_search_offset;
            input_hz = dco_now_hz / 3.0;
            ilfd_held = (input_hz - ilfd_free_hz[ilfd_code] <= ilfd_range_hz[ilfd_code])
                        && (ilfd_free_hz[ilfd_code] - input_hz <= ilfd_range_hz[ilfd_code]);
            output_hz = ilfd_held ? input_hz : ilfd_free_hz[ilfd_code];

            tap_next = tap_phase + dco_now_hz * REFERENCE_PERIOD / 32.0;
            for (real crossing = $floor(tap_phase) + 1.0; crossing <= tap_next; crossing += 1.0)
                pulse_tap((crossing - tap_phase) / (dco_now_hz / 32.0) * 1.0e9 - 0.001);
            tap_phase = tap_next - $floor(tap_next);

            if (restart)
                chain_running = 1'b0;
            else begin
                if (!chain_running) begin
                    chain_running = 1'b1;
                    chain_phase = 10.0 - (REFERENCE_PERIOD + phase_start) * output_hz;
                end
                chain_next = chain_phase + output_hz * REFERENCE_PERIOD;
                for (real crossing = 10.0 * ($floor(chain_phase / 10.0) + 1.0); crossing <= chain_next; crossing += 10.0)
                    pulse_fb((crossing - chain_phase) / output_hz * 1.0e9 - 0.001);
                chain_phase = chain_next - 10.0 * $floor(chain_next / 10.0);
                if (chain_phase >= 10.0)
                    chain_phase -= 10.0;
            end
        end
    end

    // stimulus tasks
    task automatic wait_edges(input int count);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    task automatic write_register(input int address, input int data);
        reg_we    = 1'b1;
        reg_addr  = 4'(address);
        reg_wdata = 16'(data);
        wait_edges(1);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input int address, output int data);
        reg_addr = 4'(address);
        #0.5;
        data = reg_rdata;
    endtask

    // reset, with the model running from the first edge after release
    // A warm start writes trust_warm on the third edge, the first that the
    // register block takes, unless a case clears trust_stored.
    task automatic reset_logic(input bit warm, input int coarse_code, input int fine_units, input int tank_code);
        model_on    = 1'b0;
        reg_we      = 1'b0;
        warm_start  = warm;
        warm_coarse = 7'(coarse_code);
        warm_fine   = 7'(fine_units);
        warm_ilfd   = 3'(tank_code);
        set_taps('1);
        #2 rst_n = 1'b0;
        wait_edges(2);
        chain_running = 1'b0;
        tap_phase     = 0.0;
        model_on      = 1'b1;
        #2 rst_n = 1'b1;
        if (warm && trust_stored) begin
            wait_edges(2);
            write_register(0, 1 << 5);
        end
    endtask

    // edges run until locked, or the limit
    task automatic run_to_lock(input int limit, output int edges);
        edges = 0;
        while (!locked && edges < limit) begin
            wait_edges(1);
            edges++;
        end
    endtask

    task automatic wait_state(input int wanted, input int limit, output int edges);
        edges = 0;
        while (state != 4'(wanted) && edges < limit) begin
            wait_edges(1);
            edges++;
        end
    endtask

    // lock held over monitor windows, with no flag, hop or relock
    task automatic check_lock_held(input int edges, input string what);
        int unlocked = 0;
        int flagged = 0;
        int left = 0;
        int worst = 0;
        int hops_before = hops;
        for (int tick = 0; tick < edges; tick++) begin
            wait_edges(1);
            if (!locked)
                unlocked++;
            if (dut.window_done && (monitor_freq || monitor_ratio))
                flagged++;
            if (state != 4'(STATE_TRACK))
                left++;
            if ((error_half > 0 ? error_half : -error_half) > worst)
                worst = error_half > 0 ? error_half : -error_half;
        end
        check(unlocked == 0 && left == 0, $sformatf("%s: lock dropped on %0d edges, state left tracking on %0d",
                                                    what, unlocked, left));
        check(flagged == 0, $sformatf("%s: %0d monitor windows flagged in lock", what, flagged));
        check(hops == hops_before, $sformatf("%s: %0d band hops in lock", what, hops - hops_before));
        check(worst <= 3, $sformatf("%s: error reached %0d half steps in lock", what, worst));
    endtask

    // decode
    task automatic test_decode();
        begin_case("decode");
        model_on = 1'b0;
        for (int count = 0; count <= 17; count++)
            for (int seed = 0; seed < 4; seed++) begin
                set_taps(scattered(count, seed * 5));
                #1;
                check(error_half == expected_error(count),
                      $sformatf("decode n=%0d gave %0d", count, error_half));
            end
        end_case();
    endtask

    // warm start, chain restart and the first filter updates
    task automatic test_restart();
        int edges;
        begin_case("warm_restart");
        set_corner("tt");
        model_on = 1'b0;
        warm_start = 1'b1;
        warm_fine = 7'd40;
        warm_coarse = 7'd61;
        warm_ilfd = 3'd3;
        set_taps('1);
        rst_n = 1'b1;
        wait_edges(3);
        #1 rst_n = 1'b0;
        #1;
        check(restart && !locked && fine_code == 7'd40, "reset gives restart, no lock, stored fine code");
        check(fine == {24'd0, 40'hff_ffff_ffff}, "thermometer of the stored code");
        check(coarse == 7'd61 && ilfd_code == 3'd3, "band and tank code follow the stored codes in reset");
        wait_edges(2);
        #2 rst_n = 1'b1;
        // the last edge on which trust_warm still counts
        wait_edges(4);
        write_register(0, 1 << 5);
        edges = 5;
        while (restart && edges < 20) begin
            wait_edges(1);
            edges++;
        end
        check(edges == 6, $sformatf("restart fell on edge %0d after reset release, not 6", edges));
        check(fine_code == 7'd40, "fine holds the stored code as restart falls");
        check(state == 4'(STATE_ACQUIRE), "warm start goes straight to acquisition");
        wait_edges(1);
        check(fine_code == 7'd40, "stale TDC word skipped on the first edge");
        wait_edges(1);
        // gear gains kp 4 and ki 1/4 on e = +9.5 steps: 40 + 4.75 + 38
        check(fine_code == 7'd64, $sformatf("first TDC word read on the second edge at gear gains, got %0d", fine_code));
        warm_fine = 7'd100;
        reset_logic(1'b1, 61, 100, 3);
        model_on = 1'b0;
        #1;
        check(fine_code == 7'd64, "stored code above the bank clamps to 64");
        end_case();
    endtask

    // filter arithmetic against a real-valued model, gains by register
    task automatic test_filter(input int kp_value, input int ki_value, input int seed);
        real integral;
        real kp_real;
        real ki_real;
        real control;
        int  expected;
        int  half_steps;
        int  state_value = seed;
        int  mismatches = 0;
        begin_case($sformatf("filter_kp%0d_ki%0d", kp_value, ki_value));
        trust_stored = 1'b0;
        reset_logic(1'b1, 61, 32, 3);
        trust_stored = 1'b1;
        model_on = 1'b0;
        wait_edges(2);
        // self-test so that no hop disturbs the arithmetic, and no gear
        write_register(0, (1 << 4) | (1 << 5));
        write_register(4, (ki_value << 8) | kp_value);
        write_register(6, 36 << 8);
        while (restart)
            wait_edges(1);
        wait_edges(1);
        kp_real = kp_value / 16.0;
        ki_real = ki_value / 128.0;
        integral = FINE_MIDDLE;
        for (int cycle = 0; cycle < 300; cycle++) begin
            state_value = (state_value * 1103515245 + 12345) & 32'h7fffffff;
            half_steps = 2 * ((state_value >> 8) % 18) - 17;
            if (half_steps == -17)
                half_steps = -19;
            if (half_steps == 17)
                half_steps = 19;
            // bias the walk so that both rails are reached, fast enough for no hop
            if (cycle >= 100 && cycle < 180 && half_steps < 0)
                half_steps = -half_steps;
            if (cycle >= 180 && half_steps > 0)
                half_steps = -half_steps;
            set_taps(taps_for_error(half_steps));
            wait_edges(1);
            integral += ki_real * half_steps / 2.0;
            if (integral > 64.0)
                integral = 64.0;
            if (integral < 0.0)
                integral = 0.0;
            control = integral + kp_real * half_steps / 2.0;
            expected = int'($floor(control + 0.5));
            if (expected > 64)
                expected = 64;
            if (expected < 0)
                expected = 0;
            if (fine_code != 7'(expected)) begin
                mismatches++;
                if (mismatches < 4)
                    $display("  cycle %0d e2=%0d fine %0d expected %0d", cycle, half_steps, fine_code, expected);
            end
        end
        check(mismatches == 0, $sformatf("filter kp=%0d/16 ki=%0d/128: %0d mismatches", kp_value, ki_value, mismatches));
        end_case();
    endtask

    // clamp and anti-windup, on the end bands where no hop is possible
    task automatic test_clamp();
        begin_case("clamp");
        reset_logic(1'b1, 0, 60, 3);
        model_on = 1'b0;
        set_taps('1);
        while (restart)
            wait_edges(1);
        wait_edges(1);
        set_taps(taps_for_error(19));
        wait_edges(200);
        check(fine_code == 7'd64 && fine == '1, "top rail holds 64");
        check(dut.filter.integral == 15'd16384, "integral clamped at the top rail");
        check(coarse == 7'd0 && hops == 8'd0, "no hop above the top band");
        set_taps(taps_for_error(-1));
        wait_edges(1);
        check(fine_code == 7'd63, $sformatf("leaves the top rail at once, got %0d", fine_code));
        reset_logic(1'b1, 127, 3, 3);
        model_on = 1'b0;
        while (restart)
            wait_edges(1);
        wait_edges(1);
        set_taps(taps_for_error(-19));
        wait_edges(200);
        check(fine_code == 7'd0 && fine == '0, "bottom rail holds 0");
        check(coarse == 7'd127 && hops == 8'd0, "no hop below the bottom band");
        set_taps(taps_for_error(1));
        wait_edges(1);
        check(fine_code == 7'd1, $sformatf("leaves the bottom rail at once, got %0d", fine_code));
        end_case();
    endtask

    // lock after 64 settled cycles, loss after 16 saturated ones, then a relock
    task automatic test_lock_detect();
        int settled_pattern[4] = '{1, -1, 3, -3};
        begin_case("lock_detect");
        reset_logic(1'b1, 61, 32, 3);
        model_on = 1'b0;
        while (restart)
            wait_edges(1);
        wait_edges(1);
        for (int cycle = 0; cycle < 40; cycle++) begin
            set_taps(taps_for_error(settled_pattern[cycle % 4]));
            wait_edges(1);
        end
        set_taps(taps_for_error(5));
        wait_edges(1);
        for (int cycle = 0; cycle < 63; cycle++) begin
            set_taps(taps_for_error(settled_pattern[cycle % 4]));
            wait_edges(1);
        end
        check(!locked, "not locked after 63 settled cycles");
        wait_edges(1);
        check(locked, "locked on the 64th settled cycle");
        set_taps(taps_for_error(15));
        wait_edges(5);
        check(locked, "an unsaturated error keeps the lock");
        set_taps(taps_for_error(19));
        wait_edges(15);
        set_taps(taps_for_error(-1));
        wait_edges(1);
        check(locked, "15 saturated cycles keep the lock");
        set_taps(taps_for_error(-19));
        wait_edges(15);
        check(locked, "still locked after 15 of 16 saturated cycles");
        set_taps(taps_for_error(-1));
        write_register(0, 1 << 1);
        set_taps(taps_for_error(-19));
        wait_edges(20);
        check(locked && state == 4'(STATE_TRACK), "hold masks saturation");
        write_register(0, 0);
        wait_edges(15);
        check(locked, "saturation count restarts after hold");
        wait_edges(1);
        check(!locked, "lock lost on the 16th saturated cycle");
        check(loss_of_lock, "sticky loss of lock set");
        check(state == 4'(STATE_VERDICT), "loss of lock waits for a monitor window");
        wait_edges(515);
        check(state == 4'(STATE_BAND), "the searches start again after the window");
        end_case();
    endtask

    // closed loop from a warm start, zero or small frequency error
    task automatic test_warm_loop(input real start_phase, input real start_error);
        int  lock_cycle;
        int  coarse_code;
        int  preset;
        real offset;
        begin_case($sformatf("warm_loop_%0.0fps_%0.0fkHz", start_phase * 1e12, start_error * 1e-3));
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET);
        offset = DCO_TARGET - band_hz(coarse_code);
        preset = FINE_MIDDLE + int'(offset / corner_fine_hz);
        drift_hz = DCO_TARGET - dco_hz(coarse_code, preset) + start_error;
        phase_start = start_phase;
        reset_logic(1'b1, coarse_code, preset, 3);
        run_to_lock(400, lock_cycle);
        $display("  warm start %0.0f ps, %0.0f kHz: locked on edge %0d, fine %0d",
                 start_phase * 1e12, start_error * 1e-3, lock_cycle, fine_code);
        check(locked && lock_cycle <= WARM_LOCK_LIMIT,
              $sformatf("lock within %0d edges of reset release (got %0d)", WARM_LOCK_LIMIT, lock_cycle));
        wait_edges(100);
        check_lock_held(600, "warm loop");
        check(hops == 8'd0 && fine_code != 7'd0 && fine_code != 7'd64, "no hop and off the rails");
        end_case();
    endtask

    // the recheck bands against the window edges, read as the sequencer leaves
    // the recheck, inside by less than one tap count of a monitor window
    task automatic check_recheck_edges(input string what);
        int  band = dut.sequencer.band_result;
        int  fine_units = warm_start ? warm_fine : FINE_MIDDLE;
        real high_hz = dco_hz(band - dut.sequencer.bands_high, fine_units);
        real low_hz = dco_hz(band + dut.sequencer.bands_low, fine_units);
        $display("  %s: recheck at bands %0d and %0d, %0.2f MHz beyond 3.06 GHz and %0.2f MHz beyond 2.94 GHz",
                 what, band - dut.sequencer.bands_high, band + dut.sequencer.bands_low,
                 (high_hz - 3.06e9) * 1e-6, (2.94e9 - low_hz) * 1e-6);
        check(high_hz >= 3.06e9 - 6.25e6 && low_hz <= 2.94e9 + 6.25e6,
              $sformatf("%s: recheck inside the window, %0.3f and %0.3f GHz", what, high_hz * 1e-9, low_hz * 1e-9));
    endtask

    // recheck bands over the band tables and band search errors up to 5 bands
    task automatic test_recheck_sweep();
        string corners[3] = '{"tt", "slow", "fast"};
        real   offsets[5] = '{-20.0e6, -10.0e6, 0.0, 10.0e6, 20.0e6};
        int    edges;
        real   worst_high = -1.0e9;
        real   worst_low = -1.0e9;
        real   least_high = 1.0e9;
        real   least_low = 1.0e9;
        real   high_hz;
        real   low_hz;
        begin_case("recheck_sweep");
        foreach (corners[corner]) begin
            foreach (offsets[index]) begin
                set_corner(corners[corner]);
                search_offset_hz = offsets[index];
                phase_start = 0.0;
                reset_logic(1'b0, 64, 32, 4);
                wait_state(STATE_CORRECT, 9000, edges);
                check(state == 4'(STATE_CORRECT), $sformatf("%s, %0.0f MHz: no band correction",
                                                            corners[corner], offsets[index] * 1e-6));
                check_recheck_edges($sformatf("%s, %0.0f MHz", corners[corner], offsets[index] * 1e-6));
                high_hz = dco_hz(dut.sequencer.band_result - dut.sequencer.bands_high, FINE_MIDDLE);
                low_hz = dco_hz(dut.sequencer.band_result + dut.sequencer.bands_low, FINE_MIDDLE);
                if (high_hz - 3.06e9 > worst_high)
                    worst_high = high_hz - 3.06e9;
                if (high_hz - 3.06e9 < least_high)
                    least_high = high_hz - 3.06e9;
                if (2.94e9 - low_hz > worst_low)
                    worst_low = 2.94e9 - low_hz;
                if (2.94e9 - low_hz < least_low)
                    least_low = 2.94e9 - low_hz;
            end
        end
        $display("  recheck sweep: from %0.2f to %0.2f MHz beyond 3.06 GHz and from %0.2f to %0.2f MHz beyond 2.94 GHz",
                 least_high * 1e-6, worst_high * 1e-6, least_low * 1e-6, worst_low * 1e-6);
        end_case();
    endtask

    // cold start through every search to lock, at one corner's band table
    task automatic test_cold_start(input string corner);
        int  lock_cycle;
        int  edges;
        int  ideal;
        real acquisition_error;
        real release_time;
        real lock_us;
        begin_case({"cold_start_", corner});
        set_corner(corner);
        phase_start = 0.0;
        reset_logic(1'b0, 64, 32, 4);
        release_time = $realtime;
        wait_state(STATE_TANK, 3000, edges);
        ideal = band_for(DCO_TARGET);
        check(state == 4'(STATE_TANK), "band search ends in the tank-code search");
        check(coarse >= 7'(ideal - 4) && coarse <= 7'(ideal + 4),
              $sformatf("band search chose %0d against %0d", coarse, ideal));
        wait_state(STATE_RESTART, 9000, edges);
        check_recheck_edges(corner);
        acquisition_error = dco_hz(coarse, fine_code) - DCO_TARGET;
        $display("  %s: band %0d (ideal %0d), tank %0d, passing %b, tap sum %0d, preset %0d, %0.2f MHz off",
                 corner, coarse, ideal, ilfd_code, dut.pass_map, dut.tap_sum, fine_code, acquisition_error * 1e-6);
        check(acquisition_error < 2.0e6 && acquisition_error > -2.0e6,
              $sformatf("acquisition starts %0.2f MHz off", acquisition_error * 1e-6));
        // within half a band (19 units at slow) and the rounding of the residual
        check(fine_code >= 7'd10 && fine_code <= 7'd54, $sformatf("fine preset %0d far from mid-range", fine_code));
        run_to_lock(COLD_LOCK_LIMIT, lock_cycle);
        lock_us = ($realtime - release_time) / 1000.0;
        $display("  %s: locked %0.1f us after reset release, fine %0d, hops %0d", corner, lock_us, fine_code, hops);
        check(locked && !cal_error, "cold start locks with no cal_error");
        check(lock_us < 100.0, $sformatf("cold start took %0.1f us", lock_us));
        check(hops == 8'd0, $sformatf("%0d band hops in acquisition", hops));
        check_lock_held(1600, "cold start");
        end_case();
    endtask

    // two codes pass at 3.0 GHz, and only the upper middle of the run holds
    // the chain over the recheck
    task automatic test_even_run();
        begin_case("even_run");
        set_corner("tt");
        for (int code = 0; code < 8; code++) begin
            ilfd_free_hz[code]  = 1.0e9 * (1.0 + 0.03 * (3.4 - code));
            ilfd_range_hz[code] = 22.0e6;
        end
        ilfd_free_hz[3]  = 1.012e9;
        ilfd_free_hz[4]  = 0.999e9;
        ilfd_range_hz[4] = 25.0e6;
        run_to_code(4, 8'b0001_1000);
    endtask

    // tank codes for the window cases: every code far off the target unless set
    task automatic far_tanks();
        set_corner("tt");
        for (int code = 0; code < 8; code++) begin
            ilfd_free_hz[code]  = 1.25e9 + code * 30.0e6;
            ilfd_range_hz[code] = 0.0;
        end
    endtask

    // cold start that must end on one code, locked
    task automatic run_to_code(input int code, input bit [7:0] map);
        int lock_cycle;
        int edges;
        phase_start = 0.0;
        reset_logic(1'b0, 64, 32, 4);
        wait_state(STATE_RESTART, 10000, edges);
        $display("  %s: passing %b, tank %0d, cal_error %0d", case_name, dut.pass_map, ilfd_code, cal_error);
        check(dut.pass_map == map, $sformatf("passing codes %b, not %b", dut.pass_map, map));
        check(state == 4'(STATE_RESTART) && ilfd_code == 3'(code) && !cal_error,
              $sformatf("tank code %0d kept, not %0d", ilfd_code, code));
        check_recheck_edges(case_name);
        run_to_lock(COLD_LOCK_LIMIT, lock_cycle);
        check(locked && ilfd_code == 3'(code), $sformatf("locks on code %0d", code));
        end_case();
    endtask

    // code 4 holds the window, and a lower code passes at 3.0 GHz alone
    task automatic lower_code_misses(input string name, input int lower, input real lower_hz, input real lower_range,
                                     input bit [7:0] map);
        begin_case(name);
        far_tanks();
        ilfd_free_hz[lower]  = lower_hz;
        ilfd_range_hz[lower] = lower_range;
        ilfd_free_hz[4]      = 1.0e9;
        ilfd_range_hz[4]     = 30.0e6;
        run_to_code(4, map);
    endtask

    // codes 3 and 4 pass at 3.0 GHz and would both hold 1.5 % either side,
    // but code 3 divides only from 2.95 GHz
    task automatic test_lower_misses_window();
        lower_code_misses("two_codes_upper_holds", 3, 3.01e9 / 3.0, 20.0e6, 8'b0001_1000);
    endtask

    // codes 2 and 4 pass with 3 failing between them, and only 4 holds the window
    task automatic test_split_runs();
        lower_code_misses("split_runs", 2, 3.006e9 / 3.0, 14.0e6, 8'b0001_0100);
    endtask

    // one tank code set by its input range in Hz, held inside it
    task automatic set_tank(input int code, input real low_hz, input real high_hz);
        ilfd_free_hz[code]  = (low_hz + high_hz) / 6.0;
        ilfd_range_hz[code] = (high_hz - low_hz) / 6.0;
    endtask

    // cold start that must keep one code with ilfd_narrow, then lock and hold
    task automatic run_to_narrow_code(input int code, input bit [7:0] map, input bit [7:0] one_edge);
        int  lock_cycle;
        int  edges;
        int  status;
        real release_time;
        real lock_us;
        phase_start = 0.0;
        reset_logic(1'b0, 64, 32, 4);
        release_time = $realtime;
        wait_state(STATE_RESTART, 12000, edges);
        $display("  %s: passing %b, one edge %b, tank %0d, ilfd_narrow %0d, cal_error %0d", case_name, dut.pass_map,
                 dut.sequencer.edge_map, ilfd_code, ilfd_narrow, cal_error);
        check(dut.pass_map == map, $sformatf("passing codes %b, not %b", dut.pass_map, map));
        check(dut.sequencer.edge_map == one_edge, $sformatf("codes holding one edge %b, not %b",
                                                            dut.sequencer.edge_map, one_edge));
        check(state == 4'(STATE_RESTART) && ilfd_code == 3'(code), $sformatf("tank code %0d kept, not %0d",
                                                                             ilfd_code, code));
        check(ilfd_narrow && !cal_error, "ilfd_narrow set and cal_error clear");
        run_to_lock(COLD_LOCK_LIMIT, lock_cycle);
        lock_us = ($realtime - release_time) / 1000.0;
        $display("  %s: locked %0.1f us after reset release, band %0d, fine %0d", case_name, lock_us, coarse, fine_code);
        check(locked && ilfd_code == 3'(code), $sformatf("locks on code %0d", code));
        check(lock_us < 100.0, $sformatf("cold start took %0.1f us", lock_us));
        check(hops == 8'd0, $sformatf("%0d band hops in acquisition", hops));
        check_lock_held(1600, case_name);
        read_register(1, status);
        check((status & 16'h00de) == 16'h0080, $sformatf("status shows ilfd_narrow alone, %h", status));
        end_case();
    endtask

    // codes 2 and 3 pass at 3.0 GHz, code 2 holding neither edge and code 3
    // the lower alone, so the one-edge code wins over the passing run's middle
    task automatic test_narrow_code();
        begin_case("narrow_code");
        far_tanks();
        set_tank(2, 2.97e9, 3.04e9);
        set_tank(3, 2.91e9, 3.035e9);
        run_to_narrow_code(3, 8'b0000_1100, 8'b0000_1000);
    endtask

    // code 2 holds only the upper edge and code 3 only the lower, as the
    // extracted core at slow-cold, and the run of both gives its lower middle
    task automatic test_narrow_split_edges();
        begin_case("narrow_split_edges");
        far_tanks();
        set_tank(2, 2.955e9, 3.09e9);
        set_tank(3, 2.91e9, 3.045e9);
        run_to_narrow_code(2, 8'b0000_1100, 8'b0000_1100);
    endtask

    // three codes pass and the middle one, the only one rechecked, holds no
    // edge, so the passing run's middle is kept
    task automatic test_narrow_no_edge();
        begin_case("narrow_no_edge");
        far_tanks();
        set_tank(2, 2.975e9, 3.07e9);
        set_tank(3, 2.955e9, 3.045e9);
        set_tank(4, 2.93e9, 3.025e9);
        run_to_narrow_code(3, 8'b0001_1100, 8'b0000_0000);
    endtask

    // A later calibration that finds a code holding both edges clears
    // ilfd_narrow: the narrow table locks first, then code 4 is widened and
    // a start is written.
    task automatic test_narrow_cleared();
        int lock_cycle;
        int edges;
        begin_case("narrow_cleared");
        far_tanks();
        set_tank(2, 2.955e9, 3.09e9);
        set_tank(3, 2.91e9, 3.045e9);
        phase_start = 0.0;
        reset_logic(1'b0, 64, 32, 4);
        run_to_lock(COLD_LOCK_LIMIT, lock_cycle);
        check(locked && ilfd_narrow && ilfd_code == 3'd2, "locked narrow on code 2");
        set_tank(3, 2.90e9, 3.10e9);
        write_register(0, 1);
        wait_state(STATE_BAND, 4, edges);
        check(ilfd_narrow, "ilfd_narrow kept while the calibration runs");
        wait_state(STATE_RESTART, 12000, edges);
        check(!ilfd_narrow && !cal_error && ilfd_code == 3'd3, $sformatf("code 3 kept with ilfd_narrow %0d", ilfd_narrow));
        run_to_lock(COLD_LOCK_LIMIT, lock_cycle);
        check(locked && !ilfd_narrow, "locked with ilfd_narrow clear");
        end_case();
    endtask

    // The DCO's top band lies below 3.06 GHz, so the upper edge is out of the
    // bank's reach and no edge is judged. The passing run's middle is kept,
    // corrected by the probe's band step.
    task automatic test_recheck_out_of_reach();
        int  lock_cycle;
        int  edges;
        real acquisition_error;
        begin_case("recheck_out_of_reach");
        far_tanks();
        corner_top_hz = 3.05e9;
        set_tank(3, 2.91e9, 3.09e9);
        set_tank(4, 2.93e9, 3.07e9);
        phase_start = 0.0;
        reset_logic(1'b0, 64, 32, 4);
        wait_state(STATE_RESTART, 12000, edges);
        acquisition_error = dco_hz(coarse, fine_code) - DCO_TARGET;
        $display("  out of reach: band %0d, tank %0d, passing %b, probe bands %0d, span %0d, band counts %0d, %0.2f MHz off",
                 coarse, ilfd_code, dut.pass_map, dut.sequencer.probe_bands, dut.sequencer.span, dut.band_counts,
                 acquisition_error * 1e-6);
        check(state == 4'(STATE_RESTART) && ilfd_code == 3'd3 && ilfd_narrow && !cal_error,
              $sformatf("code 3 kept narrow, got code %0d, ilfd_narrow %0d, cal_error %0d", ilfd_code, ilfd_narrow,
                        cal_error));
        check(acquisition_error < 2.0e6 && acquisition_error > -2.0e6,
              $sformatf("acquisition starts %0.2f MHz off", acquisition_error * 1e-6));
        run_to_lock(COLD_LOCK_LIMIT, lock_cycle);
        check(locked && hops == 8'd0, $sformatf("locks with no hop (%0d edges, %0d hops)", lock_cycle, hops));
        end_case();
    endtask

    // The stored code 4 holds the lower edge alone and fails 3.0 GHz. Its
    // recheck fails, no lock is claimed on it, and the full calibration keeps
    // code 2 of the narrow table.
    task automatic test_warm_narrow_code();
        int coarse_code;
        int preset;
        int stored_locked = 0;
        int searched = 0;
        begin_case("warm_narrow_code");
        far_tanks();
        set_tank(2, 2.955e9, 3.09e9);
        set_tank(3, 2.91e9, 3.045e9);
        set_tank(4, 2.88e9, 2.99e9);
        coarse_code = band_for(DCO_TARGET);
        preset = FINE_MIDDLE + int'((DCO_TARGET - band_hz(coarse_code)) / corner_fine_hz);
        phase_start = 0.0;
        trust_stored = 1'b0;
        reset_logic(1'b1, coarse_code, preset, 4);
        trust_stored = 1'b1;
        for (int tick = 0; tick < 20000 && !(locked && ilfd_code != 3'd4); tick++) begin
            wait_edges(1);
            if (locked && ilfd_code == 3'd4)
                stored_locked++;
            if (state == 4'(STATE_BAND))
                searched++;
        end
        $display("  warm narrow code: %0d edges locked on code 4, passing %b, tank %0d, ilfd_narrow %0d, locked %0d",
                 stored_locked, dut.pass_map, ilfd_code, ilfd_narrow, locked);
        check(stored_locked == 0, $sformatf("lock claimed on the stored code for %0d edges", stored_locked));
        check(searched > 0, "the failed recheck falls back to the band search");
        check(locked && ilfd_code == 3'd2 && ilfd_narrow && !cal_error,
              "the full calibration locks on code 2 with ilfd_narrow");
        end_case();
    endtask

    // the stored codes rechecked at the window edges and kept
    task automatic test_warm_recheck();
        int  lock_cycle;
        int  coarse_code;
        int  preset;
        int  searched = 0;
        real release_time;
        begin_case("warm_recheck");
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET);
        preset = FINE_MIDDLE + int'((DCO_TARGET - band_hz(coarse_code)) / corner_fine_hz);
        phase_start = 0.0;
        trust_stored = 1'b0;
        reset_logic(1'b1, coarse_code, preset, 3);
        trust_stored = 1'b1;
        release_time = $realtime;
        for (int tick = 0; tick < 8000 && !locked; tick++) begin
            wait_edges(1);
            if (state == 4'(STATE_BAND) || state == 4'(STATE_TANK))
                searched++;
        end
        $display("  warm recheck: locked %0.1f us after reset release on band %0d, tank %0d, fine %0d",
                 ($realtime - release_time) / 1000.0, coarse, ilfd_code, fine_code);
        check_recheck_edges("warm recheck");
        check(searched == 0, "no search after a recheck that passes");
        check(locked && ilfd_code == 3'd3 && coarse == 7'(coarse_code) && !cal_error,
              "locks on the stored codes");
        end_case();
    endtask

    // A tank code free-running at 1.00001 GHz is stored. It passes at 3.0 GHz
    // but not at the window edges, so no lock may be claimed on it, and the
    // full calibration that follows must find code 4.
    task automatic test_warm_stale_code();
        int lock_cycle;
        int coarse_code;
        int preset;
        int stale_locked = 0;
        int searched = 0;
        begin_case("warm_stale_code");
        far_tanks();
        ilfd_free_hz[3]  = 1.00001e9;
        ilfd_free_hz[4]  = 1.0e9;
        ilfd_range_hz[4] = 30.0e6;
        coarse_code = band_for(DCO_TARGET);
        preset = FINE_MIDDLE + int'((DCO_TARGET - band_hz(coarse_code)) / corner_fine_hz);
        phase_start = 0.0;
        trust_stored = 1'b0;
        reset_logic(1'b1, coarse_code, preset, 3);
        trust_stored = 1'b1;
        for (int tick = 0; tick < 20000 && !(locked && ilfd_code != 3'd3); tick++) begin
            wait_edges(1);
            if (locked && ilfd_code == 3'd3)
                stale_locked++;
            if (state == 4'(STATE_BAND))
                searched++;
        end
        $display("  stale warm code: %0d edges locked on code 3, passing %b, tank %0d, locked %0d",
                 stale_locked, dut.pass_map, ilfd_code, locked);
        check(stale_locked == 0, $sformatf("lock claimed on the stale code for %0d edges", stale_locked));
        check(searched > 0, "the failed recheck falls back to the band search");
        check(locked && ilfd_code == 3'd4 && !cal_error, "the full calibration locks on code 4");
        end_case();
    endtask

    // band search left well off, the long tap count correcting it
    // The DCO runs offset during the band search alone, as a tap count read
    // one or more counts wrong would leave it.
    task automatic test_band_offset(input string name, input real offset);
        int  lock_cycle;
        int  edges;
        int  searched;
        real searched_error;
        real acquisition_error;
        begin_case(name);
        set_corner("tt");
        search_offset_hz = offset;
        reset_logic(1'b0, 64, 32, 4);
        wait_state(STATE_TANK, 3000, edges);
        searched = coarse;
        searched_error = dco_hz(coarse, FINE_MIDDLE) - DCO_TARGET;
        check(searched_error * offset < 0.0 && (searched_error > 12.5e6 || searched_error < -12.5e6),
              $sformatf("band search left only %0.2f MHz off", searched_error * 1e-6));
        wait_state(STATE_RESTART, 9000, edges);
        check_recheck_edges(name);
        acquisition_error = dco_hz(coarse, fine_code) - DCO_TARGET;
        $display("  band search %0.2f MHz off: searched band %0d, corrected %0d, preset %0d, acquisition %0.2f MHz off",
                 searched_error * 1e-6, searched, coarse, fine_code, acquisition_error * 1e-6);
        check(acquisition_error < 2.0e6 && acquisition_error > -2.0e6,
              $sformatf("acquisition starts %0.2f MHz off", acquisition_error * 1e-6));
        run_to_lock(1000, lock_cycle);
        check(locked, $sformatf("locked within 1000 edges of the restart (%0d)", lock_cycle));
        check(hops == 8'd0, $sformatf("%0d band hops", hops));
        end_case();
    endtask

    // no tank code divides
    task automatic test_no_tank();
        int edges;
        int claimed = 0;
        begin_case("tank_unlockable");
        set_corner("tt");
        // every code 10 % or more high, as a tank fitted wrongly on every code
        for (int code = 0; code < 8; code++) begin
            ilfd_free_hz[code]  = 1.10e9 + code * 27.5e6;
            ilfd_range_hz[code] = 40.0e6;
        end
        reset_logic(1'b0, 64, 32, 4);
        wait_state(STATE_CAL_ERROR, 8000, edges);
        check(state == 4'(STATE_CAL_ERROR) && cal_error, "cal_error after the tank-code search");
        check(dut.pass_map == 8'd0, $sformatf("no code passes, got %b", dut.pass_map));
        for (int tick = 0; tick < 3000; tick++) begin
            wait_edges(1);
            if (locked)
                claimed++;
        end
        check(claimed == 0 && state == 4'(STATE_CAL_ERROR), "lock never claimed after cal_error");
        check(!ilfd_narrow, "ilfd_narrow clear with cal_error");
        end_case();
    endtask

    // A tank free-running near 1.0 GHz with no injection lock passes the
    // one-point check and holds no edge, so it is kept with ilfd_narrow. The
    // loop must never claim lock on it and ends in cal_error once the
    // acquisition limit runs out.
    task automatic test_free_running_tank();
        int edges;
        int claimed = 0;
        int searched = 0;
        int errors = 0;
        int error_edge = -1;
        begin_case("tank_free_running");
        set_corner("tt");
        for (int code = 0; code < 8; code++) begin
            ilfd_free_hz[code]  = 1.25e9 + code * 30.0e6;
            ilfd_range_hz[code] = 0.0;
        end
        ilfd_free_hz[5] = 1.004e9;
        reset_logic(1'b0, 64, 32, 4);
        wait_state(STATE_RECHECK_HIGH, 8000, edges);
        $display("  free-running tank: passing codes %b after the one-point check", dut.pass_map);
        check(dut.pass_map == 8'b0010_0000, "the one-point check passes the free-running code");
        wait_state(STATE_RESTART, 4000, edges);
        check(state == 4'(STATE_RESTART) && ilfd_code == 3'd5 && ilfd_narrow && dut.sequencer.edge_map == 8'd0,
              "the recheck finds no edge and keeps the code with ilfd_narrow");
        for (int tick = 0; tick < 14000; tick++) begin
            wait_edges(1);
            if (locked)
                claimed++;
            if (cal_error) begin
                errors++;
                if (error_edge < 0)
                    error_edge = tick;
            end
            if (state == 4'(STATE_BAND))
                searched++;
        end
        $display("  free-running tank: %0d edges locked, %0d in the band search, cal_error from edge %0d, state %0d",
                 claimed, searched, error_edge, state);
        check(claimed == 0, "lock never claimed");
        check(error_edge >= 4000 && error_edge < 4200, "cal_error set when the acquisition limit runs out");
        check(state == 4'(STATE_CAL_ERROR) && cal_error && ilfd_narrow, "cal_error held with ilfd_narrow kept");
        check(searched == 0, "no return to the searches on the kept narrow code");
        end_case();
    endtask

    // a drift that leaves the fine code on its rail short of its target
    task automatic test_rail_drift();
        int  lock_cycle;
        int  coarse_code;
        int  hop_edge = -1;
        int  band_before;
        int  relocks = 0;
        int  status;
        real frequency_before;
        real frequency_after;
        begin_case("rail_short_of_target");
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET);
        drift_hz = DCO_TARGET - dco_hz(coarse_code, FINE_MIDDLE);
        phase_start = 10.0e-12;
        reset_logic(1'b1, coarse_code, FINE_MIDDLE, 3);
        run_to_lock(400, lock_cycle);
        wait_edges(200);
        check(locked, "locked before the drift");
        write_register(1, 16'h002e);
        band_before = coarse;
        // 4.0 MHz of slow drift against 3.7 MHz of fine range above mid-range
        for (int tick = 0; tick < 4000 && hop_edge < 0; tick++) begin
            if (tick < 2000)
                drift_hz -= 2.0e3;
            frequency_before = dco_hz(coarse, fine_code);
            wait_edges(1);
            if (state == 4'(STATE_BAND))
                relocks++;
            if (coarse != 7'(band_before)) begin
                hop_edge = tick;
                frequency_after = dco_hz(coarse, fine_code);
                $display("  rail drift: hop on edge %0d, band %0d to %0d, fine %0d, step %0.0f kHz",
                         tick, band_before, coarse, fine_code, (frequency_after - frequency_before) * 1e-3);
            end
        end
        check(hop_edge >= 0, "a band hop ends the rail");
        check(coarse == 7'(band_before - 1), "the hop moves one band up in frequency");
        check(frequency_after - frequency_before < 1.0e6 && frequency_after - frequency_before > -1.0e6, "the frequency stays within 1 MHz across the hop");
        check(relocks == 0, "no relock through the searches");
        run_to_lock(400, lock_cycle);
        check(locked, $sformatf("locked again after the hop (%0d edges)", lock_cycle));
        read_register(1, status);
        check((status & 16'h0042) == 16'h0040, $sformatf("the hop shows as hop_in_lock, not loss of lock, status %h",
                                                         status));
        write_register(1, 16'h0040);
        read_register(1, status);
        check((status & 16'h0040) == 0, "hop_in_lock cleared by writing one");
        check_lock_held(600, "after the hop");
        end_case();
    endtask

    // 2 MHz per 10 us for 100 us in lock, the DCO falling and then rising
    // again, so that the bands hop both ways
    task automatic test_slow_drift();
        int lock_cycle;
        int coarse_code;
        int preset;
        int status;
        int hops_before;
        int last_coarse;
        int hops_up = 0;
        int hops_down = 0;
        int hops_in_lock = 0;
        int steps_wrong = 0;
        int drops = 0;
        int returns = 0;
        int unlocked = 0;
        int longest = 0;
        int lost = 0;
        int searched = 0;
        bit was_locked;
        begin_case("slow_drift_hops");
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET);
        preset = FINE_MIDDLE + int'((DCO_TARGET - band_hz(coarse_code)) / corner_fine_hz);
        drift_hz = DCO_TARGET - dco_hz(coarse_code, preset);
        phase_start = 0.0;
        reset_logic(1'b1, coarse_code, preset, 3);
        run_to_lock(400, lock_cycle);
        wait_edges(200);
        check(locked, "locked before the drift");
        write_register(1, 16'h006e);
        hops_before = hops;
        last_coarse = coarse;
        was_locked = locked;
        for (int tick = 0; tick < 10000; tick++) begin
            drift_hz += (tick < 5000) ? -2.0e3 : 2.0e3;
            if ((dut.hop_up || dut.hop_down) && locked)
                hops_in_lock++;
            wait_edges(1);
            if (coarse != 7'(last_coarse)) begin
                if (coarse == 7'(last_coarse - 1))
                    hops_up++;
                else if (coarse == 7'(last_coarse + 1))
                    hops_down++;
                else
                    steps_wrong++;
                if ((tick < 5000) != (coarse < 7'(last_coarse)))
                    steps_wrong++;
                last_coarse = coarse;
            end
            if (was_locked && !locked)
                drops++;
            if (!was_locked && locked)
                returns++;
            was_locked = locked;
            unlocked = locked ? 0 : unlocked + 1;
            if (unlocked > longest)
                longest = unlocked;
            if (loss_of_lock)
                lost++;
            if (state != 4'(STATE_ACQUIRE) && state != 4'(STATE_TRACK))
                searched++;
        end
        read_register(1, status);
        $display("  slow drift: %0d hops up and %0d down, %0d in lock, %0d lock drops and %0d returns, longest %0d edges unlocked, status %h",
                 hops_up, hops_down, hops_in_lock, drops, returns, longest, status);
        check(hops_up > 0 && hops_down > 0, "the drift hops the band both ways");
        check(steps_wrong == 0, "every hop moves one band toward the drift");
        check(hops_in_lock == hops_up + hops_down, "every hop comes in lock");
        check(hops == 8'(hops_before + hops_up + hops_down), $sformatf("hop count %0d against %0d hops seen",
                                                                      hops - hops_before, hops_up + hops_down));
        check(drops == hops_up + hops_down && returns == drops, "the lock flag drops at each hop and comes back");
        check(longest <= 200, $sformatf("lock back within 200 edges of a hop, longest %0d", longest));
        check(locked, "locked at the end of the drift");
        check(lost == 0 && (status & 16'h0002) == 0, "no loss of lock through the drift");
        check(searched == 0, "no relock through the searches");
        check((status & 16'h0040) != 0, "hop_in_lock set");
        read_register(9, status);
        check(status[15:8] == hops, "hops register reads the hop count");
        write_register(1, 16'h0040);
        read_register(1, status);
        check((status & 16'h0042) == 0, "hop_in_lock cleared by writing one");
        end_case();
    endtask

    // A hop in lock with the error held by the bench, then a second hop on
    // the edge that clears hop_in_lock, then saturation before the lock is back.
    // The model is off, so the reference gains a cycle on every edge and the
    // slip rule hops as soon as the code reaches its top rail.
    task automatic test_hop_then_loss();
        int settled_pattern[4] = '{1, -1, 3, -3};
        int status;
        int edges;
        begin_case("hop_then_loss");
        reset_logic(1'b1, 61, 32, 3);
        model_on = 1'b0;
        wait_edges(1);
        write_register(4, (64 << 8) | 20);
        while (restart)
            wait_edges(1);
        wait_edges(1);
        for (int cycle = 0; cycle < 64 && !locked; cycle++) begin
            set_taps(taps_for_error(settled_pattern[cycle % 4]));
            wait_edges(1);
        end
        check(locked, "locked on the settled pattern");
        set_taps(taps_for_error(3));
        edges = 0;
        while (hops == 8'd0 && edges < 200) begin
            wait_edges(1);
            edges++;
        end
        read_register(1, status);
        check(hops == 8'd1 && coarse == 7'd60, $sformatf("one hop up in lock, %0d hops, band %0d", hops, coarse));
        check(!locked, "the hop drops the lock flag");
        check((status & 16'h0042) == 16'h0040, $sformatf("hop_in_lock without loss of lock, status %h", status));
        for (int cycle = 0; cycle < 80 && !locked; cycle++) begin
            set_taps(taps_for_error(settled_pattern[cycle % 4]));
            wait_edges(1);
        end
        check(locked && (state == 4'(STATE_ACQUIRE) || state == 4'(STATE_TRACK)), "lock back after the hop with no relock");
        write_register(1, 16'h0040);
        read_register(1, status);
        check((status & 16'h0040) == 0, "hop_in_lock cleared by writing one");
        set_taps(taps_for_error(3));
        edges = 0;
        while (!(dut.hop_up || dut.hop_down) && edges < 200) begin
            wait_edges(1);
            edges++;
        end
        write_register(1, 16'h0040);
        read_register(1, status);
        check(hops == 8'd2 && (status & 16'h0042) == 16'h0040, $sformatf("a hop wins over a clear on its edge, status %h",
                                                                         status));
        set_taps(taps_for_error(-19));
        wait_edges(15);
        check(!loss_of_lock && state == 4'(STATE_ACQUIRE), "15 saturated cycles after the hop keep the loop");
        wait_edges(1);
        read_register(1, status);
        check(loss_of_lock && state == 4'(STATE_VERDICT),
              $sformatf("16 saturated cycles before the lock is back give a loss of lock, status %h", status));
        end_case();
    endtask

    // one band low and 2 MHz beyond the fine range, so that the phase leaves
    // the TDC range before the integral rule and the hop comes from the slip
    task automatic test_cycle_slip();
        int lock_cycle;
        int coarse_code;
        int first_hop = -1;
        int slip_hops = 0;
        int hop_count = 0;
        int relocks = 0;
        int steps_wrong = 0;
        int last_coarse;
        begin_case("cycle_slip_hop");
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET) + 1;
        drift_hz = DCO_TARGET - 2.0e6 - dco_hz(coarse_code, 64);
        phase_start = 0.0;
        reset_logic(1'b1, coarse_code, FINE_MIDDLE, 3);
        last_coarse = coarse_code;
        for (int tick = 0; tick < 3000 && !locked; tick++) begin
            if (dut.hop_up || dut.hop_down) begin
                hop_count++;
                if (dut.slip_slow || dut.slip_fast)
                    slip_hops++;
                if (first_hop < 0)
                    first_hop = tick;
            end
            wait_edges(1);
            if (coarse != 7'(last_coarse)) begin
                if (coarse != 7'(last_coarse - 1))
                    steps_wrong++;
                last_coarse = coarse;
            end
            if (state == 4'(STATE_BAND))
                relocks++;
        end
        $display("  cycle slip: %0d hops, %0d on a slip, first on edge %0d, band %0d to %0d, fine %0d",
                 hop_count, slip_hops, first_hop, coarse_code, coarse, fine_code);
        check(slip_hops > 0, "hops are made on cycle slips");
        check(steps_wrong == 0, "every hop moves one band toward the target");
        check(relocks == 0, "no relock through the searches");
        check(locked, "locked after the hops");
        check(dco_hz(coarse, fine_code) - DCO_TARGET < 1.0e6 && dco_hz(coarse, fine_code) - DCO_TARGET > -1.0e6,
              "the DCO ends near its target");
        end_case();
    endtask

    // no hop from an ordinary phase error at the right frequency
    task automatic test_no_hop_on_phase();
        int lock_cycle;
        int coarse_code;
        int preset;
        begin_case("no_hop_large_phase");
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET);
        preset = FINE_MIDDLE + int'((DCO_TARGET - band_hz(coarse_code)) / corner_fine_hz);
        drift_hz = DCO_TARGET - dco_hz(coarse_code, preset);
        phase_start = 2.0e-9;
        reset_logic(1'b1, coarse_code, preset, 3);
        run_to_lock(2000, lock_cycle);
        $display("  2 ns start at the right frequency: locked on edge %0d, hops %0d", lock_cycle, hops);
        check(locked, "locks from a 2 ns phase error");
        check(hops == 8'd0, $sformatf("%0d band hops on a phase error", hops));
        end_case();
    endtask

    // hold for 100 us with a drift, then relock by register
    task automatic test_hold();
        int lock_cycle;
        int coarse_code;
        int frozen_fine;
        int frozen_coarse;
        int moved = 0;
        int left = 0;
        int edges;
        int status;
        begin_case("hold");
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET);
        drift_hz = DCO_TARGET - dco_hz(coarse_code, FINE_MIDDLE);
        phase_start = 0.0;
        reset_logic(1'b1, coarse_code, FINE_MIDDLE, 3);
        run_to_lock(400, lock_cycle);
        wait_edges(100);
        write_register(1, 16'h002e);
        write_register(0, 1 << 1);
        frozen_fine = fine_code;
        frozen_coarse = coarse;
        // 2.9 codes of drift walks the phase out of the TDC range
        drift_hz -= 2.9 * corner_fine_hz;
        for (int tick = 0; tick < 10000; tick++) begin
            wait_edges(1);
            if (fine_code != 7'(frozen_fine) || coarse != 7'(frozen_coarse))
                moved++;
            if (state != 4'(STATE_TRACK))
                left++;
        end
        read_register(1, status);
        check(moved == 0, $sformatf("codes moved on %0d edges in hold", moved));
        check(left == 0 && locked, "no relock in hold and the lock flag kept");
        check((status & 2) == 0, "no loss of lock in hold");
        check(hops == 8'd0, "no hop in hold");
        write_register(0, (1 << 3));
        wait_state(STATE_RESTART, 4, edges);
        check(state == 4'(STATE_RESTART) && fine_code == 7'(frozen_fine) && coarse == 7'(frozen_coarse),
              "relock restarts the chain at the frozen codes");
        wait_edges(1);
        check(!locked, "lock flag cleared by the restart");
        run_to_lock(400, lock_cycle);
        check(locked, $sformatf("relock by register after hold (%0d edges)", lock_cycle));
        wait_edges(100);
        check_lock_held(600, "after hold");
        end_case();
    endtask

    // hold with the code on its rail and the reference gaining a cycle on
    // every edge, the model being off, so that only hold stops a hop
    task automatic test_hold_on_rail();
        int band;
        begin_case("hold_on_rail");
        reset_logic(1'b1, 61, 32, 3);
        model_on = 1'b0;
        wait_edges(2);
        write_register(0, 1 << 4);
        while (restart)
            wait_edges(1);
        wait_edges(1);
        set_taps(taps_for_error(19));
        wait_edges(100);
        check(fine_code == 7'd64 && coarse == 7'd61, "on the top rail with no hop in self-test");
        write_register(0, (1 << 4) | (1 << 1));
        write_register(0, 1 << 1);
        band = coarse;
        wait_edges(200);
        check(coarse == 7'(band) && hops == 8'd0 && fine_code == 7'd64, "no hop in hold");
        write_register(0, 0);
        wait_edges(2);
        check(hops != 8'd0, "the hop comes once hold is cleared");
        end_case();
    endtask

    // manual codes, then back to the loop from them
    task automatic test_manual();
        int lock_cycle;
        int coarse_code;
        int preset;
        int changed = 0;
        int claimed = 0;
        int read_value;
        begin_case("manual_codes");
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET);
        preset = FINE_MIDDLE + int'((DCO_TARGET - band_hz(coarse_code)) / corner_fine_hz);
        drift_hz = DCO_TARGET - dco_hz(coarse_code, preset);
        phase_start = 0.0;
        reset_logic(1'b1, coarse_code, preset, 3);
        run_to_lock(400, lock_cycle);
        // a band well below target with the fine code on its top rail
        write_register(2, (2 << 8) | (coarse_code + 6));
        write_register(3, 64);
        write_register(0, 1 << 2);
        wait_edges(2);
        check(state == 4'(STATE_MANUAL), "manual state");
        check(coarse == 7'(coarse_code + 6) && ilfd_code == 3'd2 && fine_code == 7'd64, "codes follow the registers");
        for (int tick = 0; tick < 3000; tick++) begin
            wait_edges(1);
            if (coarse != 7'(coarse_code + 6) || fine_code != 7'd64 || ilfd_code != 3'd2)
                changed++;
            if (locked)
                claimed++;
        end
        check(changed == 0 && hops == 8'd0, "no hop or code change in manual");
        check(claimed == 0 && state == 4'(STATE_MANUAL), "no lock claimed and no relock in manual");
        read_register(8, read_value);
        check(read_value == ((2 << 8) | (coarse_code + 6)), "codes register reads the manual codes");
        // the tank runs free on these codes, so the monitor flags go to status
        read_register(1, read_value);
        check((read_value & 16'h000c) == 16'h000c && (read_value & 16'h0002) == 0,
              $sformatf("monitor flags in status and no loss of lock, status %h", read_value));
        write_register(1, 16'h0004);
        read_register(1, read_value);
        check((read_value & 16'h000c) == 16'h0008, "frequency flag cleared by writing one");
        write_register(1, 16'h0008);
        read_register(1, read_value);
        check((read_value & 16'h000c) == 16'h0000, "ratio flag cleared by writing one");
        write_register(2, (3 << 8) | coarse_code);
        write_register(3, preset);
        wait_edges(2);
        write_register(0, 0);
        run_to_lock(400, lock_cycle);
        check(locked, $sformatf("acquires from the manual codes when manual is cleared (%0d edges)", lock_cycle));
        end_case();
    endtask

    // monitor self-test while locked
    task automatic test_self_test();
        int lock_cycle;
        int coarse_code;
        int preset;
        int unlocked = 0;
        int left = 0;
        int status;
        begin_case("self_test");
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET);
        preset = FINE_MIDDLE + int'((DCO_TARGET - band_hz(coarse_code)) / corner_fine_hz);
        drift_hz = DCO_TARGET - dco_hz(coarse_code, preset);
        phase_start = 0.0;
        reset_logic(1'b1, coarse_code, preset, 3);
        run_to_lock(400, lock_cycle);
        wait_edges(600);
        write_register(1, 16'h002e);
        write_register(0, 1 << 4);
        for (int tick = 0; tick < 1200; tick++) begin
            wait_edges(1);
            if (!locked)
                unlocked++;
            if (state != 4'(STATE_TRACK))
                left++;
        end
        read_register(1, status);
        $display("  self-test: status %h, counts tap %0d chain %0d", status, tap_count, chain_count);
        check((status & 16'h0020) != 0, "self-test flag raised");
        check((status & 16'h000e) == 0, "no monitor or loss flag from the self-test");
        check(unlocked == 0 && left == 0, "lock kept and no relock in self-test");
        write_register(1, 16'h0020);
        read_register(1, status);
        check((status & 16'h0020) == 0, "self-test flag cleared by writing one");
        write_register(0, 0);
        check_lock_held(1200, "after self-test");
        read_register(1, status);
        check((status & 16'h002e) == 0, "no flag after self-test ends");
        end_case();
    endtask

    // edges until the monitor's next edge judges the given count
    task automatic wait_count(input int count);
        int edges = 0;
        while (dut.monitor.cycle_count != 10'(count) && edges < 2000) begin
            wait_edges(1);
            edges++;
        end
        check(dut.monitor.cycle_count == 10'(count), $sformatf("monitor count %0d reached", count));
    endtask

    // Self-test written on the monitor window's last counts and its first.
    // A clear must leave the status clean and the loop tracking, and the
    // self-test flag rises only where the window that ended on or before the
    // write was judged in self-test (counts 511 and 0). A set at the same
    // counts must raise no loss of lock.
    task automatic test_self_test_edges();
        int counts[5] = '{508, 509, 510, 511, 0};
        int lock_cycle;
        int coarse_code;
        int preset;
        int status;
        int unlocked;
        int left;
        int flagged;
        bit expected;
        begin_case("self_test_window_edges");
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET);
        preset = FINE_MIDDLE + int'((DCO_TARGET - band_hz(coarse_code)) / corner_fine_hz);
        drift_hz = DCO_TARGET - dco_hz(coarse_code, preset);
        phase_start = 0.0;
        reset_logic(1'b1, coarse_code, preset, 3);
        run_to_lock(400, lock_cycle);
        wait_edges(600);
        foreach (counts[index]) begin
            // clear at the count
            write_register(0, 1 << 4);
            wait_edges(700);
            wait_count(100);
            write_register(1, 16'h006e);
            wait_count(counts[index]);
            write_register(0, 0);
            unlocked = 0;
            left = 0;
            for (int tick = 0; tick < 1200; tick++) begin
                wait_edges(1);
                if (!locked)
                    unlocked++;
                if (state != 4'(STATE_TRACK))
                    left++;
            end
            read_register(1, status);
            expected = counts[index] == 511 || counts[index] == 0;
            $display("  self-test cleared at count %0d: status %h", counts[index], status);
            check((status & 16'h004e) == 0, $sformatf("clear at count %0d: no loss, monitor or hop flag, status %h",
                                                      counts[index], status));
            check(unlocked == 0 && left == 0 && hops == 8'd0,
                  $sformatf("clear at count %0d: lock held on every edge and no recalibration", counts[index]));
            check(((status & 16'h0020) != 0) == expected,
                  $sformatf("clear at count %0d: self-test flag %0d, expected %0d", counts[index],
                            (status & 16'h0020) != 0, expected));

            // set at the count
            write_register(1, 16'h006e);
            wait_count(counts[index]);
            write_register(0, 1 << 4);
            unlocked = 0;
            left = 0;
            flagged = 0;
            for (int tick = 0; tick < 1200; tick++) begin
                wait_edges(1);
                if (!locked)
                    unlocked++;
                if (state != 4'(STATE_TRACK))
                    left++;
                if (loss_of_lock)
                    flagged++;
            end
            read_register(1, status);
            $display("  self-test set at count %0d: status %h", counts[index], status);
            check(flagged == 0 && (status & 16'h004e) == 0,
                  $sformatf("set at count %0d: no loss, monitor or hop flag, status %h", counts[index], status));
            check(unlocked == 0 && left == 0, $sformatf("set at count %0d: lock held in self-test", counts[index]));
            check((status & 16'h0020) != 0, $sformatf("set at count %0d: self-test flag raised", counts[index]));
            wait_count(100);
            write_register(0, 0);
            wait_edges(600);
        end
        end_case();
    endtask

    // a 1 % DCO error with the code held, flagged by the monitor alone
    task automatic test_monitor_detect();
        int lock_cycle;
        int coarse_code;
        int preset;
        int detect = -1;
        int status;
        begin_case("monitor_detect");
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET);
        preset = FINE_MIDDLE + int'((DCO_TARGET - band_hz(coarse_code)) / corner_fine_hz);
        drift_hz = DCO_TARGET - dco_hz(coarse_code, preset);
        phase_start = 0.0;
        reset_logic(1'b1, coarse_code, preset, 3);
        run_to_lock(400, lock_cycle);
        wait_edges(1100);
        write_register(1, 16'h002e);
        write_register(0, 1 << 1);
        drift_hz += 0.01 * DCO_TARGET;
        for (int tick = 0; tick < 1400 && detect < 0; tick++) begin
            wait_edges(1);
            if (monitor_freq)
                detect = tick + 1;
        end
        wait_edges(1);
        read_register(1, status);
        $display("  monitor: 1 %% DCO error flagged %0.2f us after the step, tap count %0d", detect / 100.0, tap_count);
        check(detect > 0 && detect <= 1200, "frequency flag within 12 us");
        check((status & 16'h000e) == 16'h0004, $sformatf("frequency flag alone in status, %h", status));
        check(locked && state == 4'(STATE_TRACK), "no relock in hold");
        end_case();
    endtask

    // 1 % error in closed loop: the loss of lock comes first, and the monitor
    // window of the verdict must still flag it
    task automatic test_monitor_in_lock(input real error_sign);
        int lock_cycle;
        int coarse_code;
        int preset;
        int detect = -1;
        int status;
        begin_case($sformatf("monitor_in_lock_%0s", error_sign > 0 ? "up" : "down"));
        set_corner("tt");
        coarse_code = band_for(DCO_TARGET);
        preset = FINE_MIDDLE + int'((DCO_TARGET - band_hz(coarse_code)) / corner_fine_hz);
        drift_hz = DCO_TARGET - dco_hz(coarse_code, preset);
        phase_start = 0.0;
        reset_logic(1'b1, coarse_code, preset, 3);
        run_to_lock(400, lock_cycle);
        wait_edges(1100);
        write_register(1, 16'h002e);
        drift_hz += error_sign * 0.01 * DCO_TARGET;
        for (int tick = 0; tick < 1400 && detect < 0; tick++) begin
            wait_edges(1);
            if (monitor_freq)
                detect = tick + 1;
        end
        wait_edges(1);
        read_register(1, status);
        $display("  monitor in lock: %0.0f %% DCO error flagged %0.2f us after the step, status %h",
                 error_sign, detect / 100.0, status);
        check(detect > 0 && detect <= 1200, "frequency flag within 12 us");
        check((status & 16'h0006) == 16'h0006, $sformatf("loss of lock and frequency flag in status, %h", status));
        end_case();
    endtask

    // every read-write field
    task automatic test_registers();
        int expected[8];
        int patterns[2] = '{16'haaaa, 16'h5555};
        int masks[8] = '{16'h0036, 16'h0000, 16'h077f, 16'h007f, 16'hffff, 16'hffff, 16'h3fff, 16'h003f};
        int resets[8] = '{16'h0000, 16'h0000, 16'h0440, 16'h0020, 16'h0214, 16'h2040, 16'h2440, 16'h0019};
        int value;
        begin_case("registers");
        set_corner("tt");
        for (int code = 0; code < 8; code++)
            ilfd_range_hz[code] = 0.0;
        reset_logic(1'b0, 64, 32, 4);
        wait_edges(4);
        for (int address = 0; address < 8; address++) begin
            read_register(address, value);
            if (address != 1)
                check(value == resets[address], $sformatf("address %0d resets to %h, read %h", address, resets[address], value));
        end
        foreach (patterns[index]) begin
            for (int address = 2; address < 8; address++)
                write_register(address, patterns[index]);
            for (int address = 2; address < 8; address++) begin
                read_register(address, value);
                check(value == (patterns[index] & masks[address]),
                      $sformatf("address %0d wrote %h, read %h", address, patterns[index] & masks[address], value));
            end
        end
        // control bits one at a time, start and relock reading zero
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            write_register(0, 1 << bit_index);
            read_register(0, value);
            check(value == ((1 << bit_index) & masks[0]), $sformatf("control bit %0d read %h", bit_index, value));
            write_register(0, 0);
        end
        read_register(0, value);
        check(value == 0, "control clears");
        // read-only words against the logic
        read_register(8, value);
        check(value == {5'd0, ilfd_code, 1'b0, coarse}, "codes word");
        read_register(9, value);
        check(value == {hops, 1'b0, fine_code}, "fine word");
        read_register(10, value);
        check(value == tap_count, "tap count word");
        read_register(11, value);
        check(value == chain_count, "chain count word");
        read_register(12, value);
        check(value == {10'd0, error_half}, "TDC word");
        read_register(13, value);
        check(value == dut.pass_map, "pass map word");
        read_register(14, value);
        check(value == dut.tap_sum, "tap sum word");
        read_register(15, value);
        check(value == dut.band_counts, "band step word");
        read_register(1, value);
        check(value[11:8] == state && value[0] == locked && value[4] == cal_error && value[7] == ilfd_narrow,
              "status word");
        end_case();
    endtask

    // reset in the middle of the tank-code search
    task automatic test_reset_in_search();
        int edges;
        int lock_cycle;
        int value;
        begin_case("reset_in_search");
        set_corner("slow");
        reset_logic(1'b0, 64, 32, 4);
        wait_edges(10);
        write_register(4, 16'h0830);
        wait_state(STATE_TANK, 3000, edges);
        wait_edges(1500);
        check(state == 4'(STATE_TANK), "in the tank-code search");
        #2 rst_n = 1'b0;
        #1;
        check(!$isunknown({restart, ilfd_code, coarse, fine, locked, reg_rdata}), "outputs known in reset");
        check(restart && !locked && coarse == 7'd64 && fine_code == 7'd32 && state == 4'(STATE_START),
              "reset returns the codes and the sequencer to their reset values");
        wait_edges(3);
        #2 rst_n = 1'b1;
        wait_edges(3);
        read_register(4, value);
        check(value == 16'h0214, "gains back to their reset values");
        check(state == 4'(STATE_BIAS), "the cold start begins again with the bias wait");
        run_to_lock(COLD_LOCK_LIMIT, lock_cycle);
        check(locked && !cal_error && hops == 8'd0, $sformatf("locks after the reset (%0d edges)", lock_cycle));
        end_case();
    endtask

    initial begin
        set_corner("tt");
        test_decode();
        test_restart();
        test_filter(20, 2, 1);
        test_filter(37, 5, 2);
        test_filter(3, 1, 3);
        test_clamp();
        test_lock_detect();
        test_warm_loop(60e-12, 150e3);
        test_warm_loop(60e-12, -150e3);
        test_warm_loop(-60e-12, 150e3);
        test_warm_loop(-60e-12, -150e3);
        for (int step = 0; step < 16; step++)
            test_warm_loop((-60.0 + 8.0 * step) * 1e-12, 0.0);
        test_no_hop_on_phase();
        test_cold_start("tt");
        test_cold_start("slow");
        test_cold_start("fast");
        test_even_run();
        test_recheck_sweep();
        test_lower_misses_window();
        test_split_runs();
        test_narrow_code();
        test_narrow_split_edges();
        test_narrow_no_edge();
        test_narrow_cleared();
        test_recheck_out_of_reach();
        test_warm_recheck();
        test_warm_stale_code();
        test_warm_narrow_code();
        test_band_offset("band_search_3_bands_low", 24.0e6);
        test_band_offset("band_search_4_bands_high", -8.0e6);
        test_band_offset("band_search_5_bands_high", -10.0e6);
        test_no_tank();
        test_free_running_tank();
        test_rail_drift();
        test_slow_drift();
        test_hop_then_loss();
        test_cycle_slip();
        test_hold();
        test_hold_on_rail();
        test_manual();
        test_self_test();
        test_self_test_edges();
        test_monitor_detect();
        test_monitor_in_lock(1.0);
        test_monitor_in_lock(-1.0);
        test_registers();
        test_reset_in_search();
        $display("listed misses: %0d", misses.size());
        foreach (misses[index])
            $display("  miss %s", misses[index]);
        $display("cases = %0d", cases);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
