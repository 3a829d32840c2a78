module fourclk_tb;

    localparam real REFERENCE_PERIOD = 10.0e-9;
    localparam real DCO_CENTRE = 3.0e9;
    localparam real DIVIDE_RATIO = 30.0;
    localparam real FINE_STEP = 115.0e3;
    localparam real TDC_STEP = 8.0e-12;
    localparam int  LOCK_LIMIT = 120;

    logic              ref_clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [15:0]       tdc_q = '0;
    logic              tdc_sign = 1'b0;
    logic [2:0]        preset_ilfd = 3'd5;
    logic [6:0]        preset_coarse = 7'd77;
    logic [6:0]        preset_fine = 7'd32;
    logic              hold = 1'b0;
    logic [7:0]        kp = 8'd20;
    logic [7:0]        ki = 8'd2;
    logic              locked;
    logic              restart;
    logic [2:0]        ilfd_code;
    logic [6:0]        coarse;
    logic [63:0]       fine;
    logic [6:0]        fine_code;
    logic signed [5:0] error_half;
    logic [17:0]       din_high;
    logic [17:0]       din_low;
    logic [18:0]       dout_3;
    logic [18:0]       dout_2;
    logic [18:0]       dout_1;
    logic [18:0]       dout_0;

    int passed = 0;
    int failed = 0;
    int cases = 0;

    // loop model state
    bit  model_on = 1'b0;
    bit  restart_seen = 1'b0;
    int  edges_since_restart = -1;
    real phase;
    real frequency;
    real phase_start;
    real frequency_error;
    int  fine_applied;

    always #5 ref_clk = !ref_clk;

    fourclk_logic dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .tdc_q        (tdc_q),
        .tdc_sign     (tdc_sign),
        .preset_ilfd  (preset_ilfd),
        .preset_coarse(preset_coarse),
        .preset_fine  (preset_fine),
        .hold         (hold),
        .kp           (kp),
        .ki           (ki),
        .locked       (locked),
        .restart      (restart),
        .ilfd_code    (ilfd_code),
        .coarse       (coarse),
        .fine         (fine),
        .fine_code    (fine_code),
        .error_half   (error_half)
    );

    // the wrapper runs beside the core on the same inputs
    assign {din_high, din_low} = {rst_n, preset_ilfd, preset_coarse, preset_fine,
                                  tdc_sign, tdc_q, ref_clk};

    fourclk_cosim wrapper (
        .din_high(din_high),
        .din_low (din_low),
        .dout_3  (dout_3),
        .dout_2  (dout_2),
        .dout_1  (dout_1),
        .dout_0  (dout_0)
    );

    task automatic check(input bit condition, input string what);
        if (condition)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // tap i of 0..16 is high when the feedback edge is later than the
    // reference by more than (i - 8) steps, and tap 8 is the sign
    task automatic set_taps(input bit [16:0] taps);
        tdc_q    = {taps[16:9], taps[7:0]};
        tdc_sign = taps[8];
    endtask

    function automatic bit [16:0] quantise(input real phase_error);
        bit [16:0] taps;
        for (int i = 0; i < 17; i++)
            taps[i] = phase_error > (i - 8) * TDC_STEP;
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

    task automatic wait_edges(input int count);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    task automatic reset_logic();
        model_on = 1'b0;
        hold     = 1'b0;
        #2 rst_n = 1'b0;
        wait_edges(2);
        #2 rst_n = 1'b1;
    endtask

    // reset, then stop one edge before the first TDC read
    task automatic start_tracking();
        reset_logic();
        while (restart)
            wait_edges(1);
        wait_edges(1);
    endtask

    // cycle model of DCO, chain and TDC
    always @(posedge ref_clk) begin
        #1;
        if (model_on) begin
            if (restart) begin
                restart_seen = 1'b1;
                edges_since_restart = -1;
                // stale saturated word that the filter must skip
                set_taps('1);
            end else if (restart_seen) begin
                edges_since_restart++;
                if (edges_since_restart == 1) begin
                    // first feedback edge after the chain restarts
                    phase = phase_start;
                    set_taps(quantise(phase));
                end else if (edges_since_restart > 1) begin
                    frequency = DCO_CENTRE + frequency_error
                                + FINE_STEP * fine_applied - FINE_STEP * preset_fine;
                    phase += DIVIDE_RATIO / frequency - REFERENCE_PERIOD;
                    set_taps(quantise(phase));
                end
                fine_applied = fine_code;
            end
        end
    end

    // decode
    task automatic test_decode();
        cases++;
        reset_logic();
        for (int count = 0; count <= 17; count++)
            for (int seed = 0; seed < 4; seed++) begin
                set_taps(scattered(count, seed * 5));
                #1;
                check(error_half == expected_error(count),
                      $sformatf("decode n=%0d gave %0d", count, error_half));
            end
    endtask

    // reset, preset and restart sequence
    task automatic test_restart();
        int edges;
        cases++;
        preset_fine = 7'd40;
        set_taps('1);
        rst_n = 1'b1;
        wait_edges(3);
        #1 rst_n = 1'b0;
        #1;
        check(restart && !locked && fine_code == 7'd40, "reset gives restart, no lock, preset fine");
        check(fine == {24'd0, 40'hff_ffff_ffff}, "thermometer of the preset");
        check(coarse == preset_coarse && ilfd_code == preset_ilfd, "band and tank code follow the presets");
        wait_edges(2);
        #2 rst_n = 1'b1;
        edges = 0;
        while (restart && edges < 20) begin
            wait_edges(1);
            edges++;
        end
        check(edges == 6, $sformatf("restart fell on edge %0d after reset release, not 6", edges));
        check(fine_code == 7'd40, "fine holds the preset as restart falls");
        wait_edges(1);
        check(fine_code == 7'd40, "stale TDC word skipped on the first edge");
        wait_edges(1);
        check(fine_code == 7'd52, $sformatf("first TDC word read on the second edge, got %0d", fine_code));
        preset_fine = 7'd100;
        reset_logic();
        #1;
        check(fine_code == 7'd64, "preset above the bank clamps to 64");
        preset_fine = 7'd32;
    endtask

    // filter arithmetic against a real-valued model
    task automatic test_filter(input int kp_value, input int ki_value, input int seed);
        real integral;
        real kp_real;
        real ki_real;
        real control;
        int  expected;
        int  half_steps;
        int  state = seed;
        int  mismatches = 0;
        cases++;
        kp = 8'(kp_value);
        ki = 8'(ki_value);
        kp_real = kp_value / 16.0;
        ki_real = ki_value / 128.0;
        start_tracking();
        integral = preset_fine;
        for (int cycle = 0; cycle < 300; cycle++) begin
            state = (state * 1103515245 + 12345) & 32'h7fffffff;
            half_steps = 2 * ((state >> 8) % 18) - 17;
            if (half_steps == -17)
                half_steps = -19;
            if (half_steps == 17)
                half_steps = 19;
            // bias the walk so that both rails are reached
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
        kp = 8'd20;
        ki = 8'd2;
    endtask

    // clamp and anti-windup at both ends of the bank
    task automatic test_clamp();
        cases++;
        preset_fine = 7'd60;
        start_tracking();
        set_taps(taps_for_error(19));
        wait_edges(200);
        check(fine_code == 7'd64 && fine == '1, "top rail holds 64");
        check(dut.filter.integral == 15'd16384, "integral clamped at the top rail");
        set_taps(taps_for_error(-1));
        wait_edges(1);
        check(fine_code == 7'd63, $sformatf("leaves the top rail at once, got %0d", fine_code));
        preset_fine = 7'd3;
        start_tracking();
        set_taps(taps_for_error(-19));
        wait_edges(200);
        check(fine_code == 7'd0 && fine == '0, "bottom rail holds 0");
        set_taps(taps_for_error(1));
        wait_edges(1);
        check(fine_code == 7'd1, $sformatf("leaves the bottom rail at once, got %0d", fine_code));
        preset_fine = 7'd32;
    endtask

    // hold freezes the code and masks the loss of lock
    task automatic test_hold();
        logic [6:0]  frozen;
        logic [14:0] integral;
        int          changes = 0;
        cases++;
        start_tracking();
        set_taps(taps_for_error(5));
        wait_edges(10);
        hold = 1'b1;
        wait_edges(1);
        frozen = fine_code;
        integral = dut.filter.integral;
        for (int cycle = 0; cycle < 100; cycle++) begin
            set_taps(taps_for_error((cycle % 2) ? 19 : -15));
            wait_edges(1);
            if (fine_code != frozen || dut.filter.integral != integral)
                changes++;
        end
        check(changes == 0, $sformatf("hold let the code move %0d times", changes));
        set_taps(taps_for_error(19));
        hold = 1'b0;
        wait_edges(1);
        check(fine_code > frozen, "filter resumes after hold");
    endtask

    // lock after 64 settled cycles, loss after 16 saturated ones
    task automatic test_lock_detect();
        int settled_pattern[4] = '{1, -1, 3, -3};
        cases++;
        start_tracking();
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
        hold = 1'b1;
        wait_edges(20);
        check(locked, "hold masks saturation");
        hold = 1'b0;
        wait_edges(15);
        check(locked, "saturation count restarts after hold");
        wait_edges(1);
        check(!locked, "lock lost on the 16th saturated cycle");
    endtask

    // closed loop around the cycle model
    task automatic test_loop(input real start_phase, input real start_error);
        int  lock_cycle = -1;
        int  cycle = 0;
        int  wrapper_mismatches = 0;
        int  unlocked_after = 0;
        int  railed = 0;
        int  worst_error = 0;
        real worst_phase = 0.0;
        cases++;
        phase_start = start_phase;
        frequency_error = start_error;
        restart_seen = 1'b0;
        fine_applied = preset_fine;
        set_taps('1);
        #2 rst_n = 1'b0;
        wait_edges(2);
        model_on = 1'b1;
        #2 rst_n = 1'b1;
        for (cycle = 1; cycle <= 250; cycle++) begin
            wait_edges(1);
            if ({dout_3, dout_2, dout_1, dout_0} != {locked, restart, ilfd_code, coarse, fine})
                wrapper_mismatches++;
            if (locked && lock_cycle < 0)
                lock_cycle = cycle;
            if (lock_cycle > 0) begin
                if (!locked)
                    unlocked_after++;
                if (fine_code == 7'd0 || fine_code == 7'd64)
                    railed++;
                if ((error_half > 0 ? error_half : -error_half) > worst_error)
                    worst_error = error_half > 0 ? error_half : -error_half;
                if ((phase > 0 ? phase : -phase) > worst_phase)
                    worst_phase = phase > 0 ? phase : -phase;
            end
        end
        model_on = 1'b0;
        $display("  loop start %0.0f ps, %0.0f kHz: locked on cycle %0d, fine %0d, worst phase in lock %0.1f ps",
                 start_phase * 1e12, start_error * 1e-3, lock_cycle, fine_code, worst_phase * 1e12);
        check(lock_cycle > 0 && lock_cycle <= LOCK_LIMIT,
              $sformatf("lock within %0d cycles of reset release (got %0d)", LOCK_LIMIT, lock_cycle));
        check(unlocked_after == 0 && railed == 0, "lock held off the rails");
        check(worst_error <= 3, $sformatf("error within 1.5 steps once locked, worst %0d half steps", worst_error));
        check(wrapper_mismatches == 0, $sformatf("wrapper output differs on %0d cycles", wrapper_mismatches));
    endtask

    initial begin
        test_decode();
        test_restart();
        test_filter(20, 2, 1);
        test_filter(37, 5, 2);
        test_filter(3, 1, 3);
        test_clamp();
        test_hold();
        test_lock_detect();
        test_loop(60e-12, 150e3);
        test_loop(60e-12, -150e3);
        test_loop(-60e-12, 150e3);
        test_loop(-60e-12, -150e3);
        for (int step = 0; step < 16; step++)
            test_loop((-60.0 + 8.0 * step) * 1e-12, 0.0);
        $display("cases = %0d", cases);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "logic bench failed");
        $finish(0);
    end

endmodule
