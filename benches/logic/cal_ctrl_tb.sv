// Calibration controller testbench
`timescale 1ns / 1ps

module cal_ctrl_tb;

    localparam real CLOCK_NS    = 31.25;
    localparam int  TARGET      = 128;
    localparam int  PERIODS     = 8;
    localparam int  WAIT_CYCLES = 128;
    localparam int  TIMEOUT     = 2048;
    localparam int  SETTLE_CYCLES = 64;
    localparam int  BANK_TOP    = 31;
    localparam int  COUNT_TOP   = 4095;
    localparam logic [4:0] FALLBACK   = 5'd14;
    localparam logic [4:0] RESET_CODE = 5'd16;
    localparam real LIMIT_FRACTION = 0.02;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       osc;
    logic [4:0] code;
    logic       eoc;
    logic       cal_fail;
    logic       cal_limit;
    logic       osc_en;
    logic       lf_reset;
    logic       q_en;
    logic       model_osc;

    // Controller and oscillator model
    cal_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .osc      (osc),
        .code     (code),
        .eoc      (eoc),
        .cal_fail (cal_fail),
        .cal_limit(cal_limit),
        .osc_en   (osc_en),
        .lf_reset (lf_reset),
        .q_en     (q_en)
    );

    relax_osc oscillator (
        .en  (osc_en),
        .code(code),
        .osc (model_osc)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Oscillator path between the model and the controller
    real  path_delay_ns = 10.0;
    logic delayed_osc = 1'b0;
    logic chatter = 1'b0;
    logic bounce = 1'b0;
    logic spikes = 1'b0;
    logic spike = 1'b0;
    logic burst = 1'b0;
    logic stuck = 1'b0;
    logic stuck_level = 1'b0;

    always @(model_osc) delayed_osc <= #(path_delay_ns) model_osc;

    // Bounce twice within 3.5 ns of every model edge
    always @(delayed_osc) begin
        if (chatter) begin
            bounce <= #0.5 1'b1;
            bounce <= #1.5 1'b0;
            bounce <= #2.5 1'b1;
            bounce <= #3.5 1'b0;
        end
    end

    // Put a 5 ns pulse in the middle of every phase, clear of the clock edges
    always @(delayed_osc) begin
        if (spikes) begin
            #100.0;
            @(posedge clk);
            #8.0 spike = 1'b1;
            #5.0 spike = 1'b0;
        end
    end

    assign osc = stuck ? stuck_level : (delayed_osc ^ bounce ^ spike ^ burst);

    // Bookkeeping
    int  failures = 0;
    int  checks = 0;
    int  cases = 0;
    string case_name;
    int unsigned seed = 32'd20261220;
    logic expected_limit = 1'b0;
    int   limit_raised = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    // Trial record, restarted by every reset
    logic [4:0] trial_code [0:31];
    realtime    trial_time [0:31];
    int         trial_count = 0;
    realtime    release_time = 0.0;
    realtime    eoc_time = 0.0;
    realtime    settle_time = 0.0;
    realtime    last_rise = 0.0;
    int         rises = 0;
    int         output_errors = 0;
    int         cycles_since_release = 0;

    always @(negedge rst_n) begin
        trial_count = 0;
        rises = 0;
        output_errors = 0;
    end

    always @(posedge rst_n) begin
        release_time = $realtime;
        trial_code[0] = code;
        trial_time[0] = $realtime;
        trial_count = 1;
    end

    always @(code) begin
        if (rst_n === 1'b1 && q_en === 1'b0 && trial_count > 0 && trial_count < 32) begin
            trial_code[trial_count] = code;
            trial_time[trial_count] = $realtime;
            trial_count++;
        end
    end

    always @(posedge eoc) eoc_time = $realtime;
    always @(posedge q_en) settle_time = $realtime;

    always @(posedge osc) begin
        if (rst_n === 1'b1) begin
            last_rise = $realtime;
            rises++;
        end
    end

    // Count the cycles on which the enables and eoc disagree: searching, settling or done
    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            cycles_since_release = 0;
        end else begin
            cycles_since_release++;
            if (cycles_since_release > 2) begin
                if (!((eoc === 1'b0 && osc_en === 1'b1 && lf_reset === 1'b1 && q_en === 1'b0) ||
                      (eoc === 1'b0 && osc_en === 1'b0 && lf_reset === 1'b1 && q_en === 1'b1) ||
                      (eoc === 1'b1 && osc_en === 1'b0 && lf_reset === 1'b0 && q_en === 1'b1)))
                    output_errors++;
            end
        end
    end

    // Compute the period from the oscillator equation, each half period on the model's 1 ps grid
    function automatic real period_ns(input real scale, input int bank_code);
        real tau1_ns;
        real lag_ns;
        real period;
        tau1_ns = scale * oscillator.tau_unit_ns * (31.0 + real'(bank_code));
        lag_ns  = 1.0e3 / (2.0 * 3.14159265358979 * oscillator.ugb_mhz);
        period  = 4.0 * oscillator.tap_ratio * (tau1_ns + lag_ns) + 4.0 * (oscillator.delay_ns + lag_ns);
        return 2.0 * $floor(period * 500.0 + 0.5) / 1000.0;
    endfunction

    // Find the scale that puts one code's eight periods on a given count
    function automatic real scale_for_count(input real count, input int bank_code);
        real lag_ns;
        real tau1_ns;
        lag_ns  = 1.0e3 / (2.0 * 3.14159265358979 * oscillator.ugb_mhz);
        tau1_ns = (count * CLOCK_NS / real'(PERIODS) - 4.0 * (oscillator.delay_ns + lag_ns))
                  / (4.0 * oscillator.tap_ratio) - lag_ns;
        return tau1_ns / (oscillator.tau_unit_ns * (31.0 + real'(bank_code)));
    endfunction

    // Lowest and highest count a trial can give, widened by any chatter on the edges and held
    // at the top of the 12-bit counter
    function automatic int count_low(input real scale, input int bank_code, input real spread);
        int count;
        count = int'($floor(real'(PERIODS) * period_ns(scale, bank_code) / CLOCK_NS - spread));
        return (count > COUNT_TOP) ? COUNT_TOP : count;
    endfunction

    function automatic int count_high(input real scale, input int bank_code, input real spread);
        int count;
        count = int'($ceil(real'(PERIODS) * period_ns(scale, bank_code) / CLOCK_NS + spread));
        return (count > COUNT_TOP) ? COUNT_TOP : count;
    endfunction

    function automatic int distance(input int count);
        return (count > TARGET) ? count - TARGET : TARGET - count;
    endfunction

    // Closest or farthest distance from the target that a trial's count can have
    function automatic int distance_bound(input real scale, input int bank_code, input real spread,
                                          input bit farthest);
        int low;
        int high;
        low  = count_low(scale, bank_code, spread);
        high = count_high(scale, bank_code, spread);
        if (farthest) return (distance(low) > distance(high)) ? distance(low) : distance(high);
        if (low <= TARGET && high >= TARGET) return 0;
        return (high < TARGET) ? TARGET - high : low - TARGET;
    endfunction

    // Codes the search may end on: the nearest by the equation, and a neighbour whose count can tie
    function automatic logic [31:0] allowed_codes(input real scale, input real spread);
        logic [31:0] allowed;
        real         best_distance;
        real         count;
        int          best;
        allowed = '0;
        best = 0;
        best_distance = 1.0e9;
        for (int c = 0; c <= BANK_TOP; c++) begin
            count = real'(PERIODS) * period_ns(scale, c) / CLOCK_NS;
            if ((count > TARGET ? count - TARGET : TARGET - count) < best_distance) begin
                best_distance = count > TARGET ? count - TARGET : TARGET - count;
                best = c;
            end
        end
        allowed[best] = 1'b1;
        for (int c = best - 1; c <= best + 1; c += 2) begin
            if (c >= 0 && c <= BANK_TOP &&
                distance_bound(scale, c, spread, 1'b0) <= distance_bound(scale, best, spread, 1'b1))
                allowed[c] = 1'b1;
        end
        return allowed;
    endfunction

    // Start a calibration at a random clock phase and oscillator path delay
    task automatic start(input real scale);
        rst_n = 1'b0;
        stuck = 1'b0;
        oscillator.rc_scale = scale;
        path_delay_ns = 1.0 + real'($urandom(seed) % 29000) / 1000.0;
        seed = seed + 1;
        #(2000.0 + period_ns(scale, BANK_TOP));
        @(posedge clk);
        #(2.0 + real'($urandom(seed) % 27000) / 1000.0);
        seed = seed + 1;
        rst_n = 1'b1;
    endtask

    // Wait for eoc, at most as long as the slowest search allowed
    task automatic finish(input real scale);
        realtime limit;
        limit = $realtime + real'(WAIT_CYCLES + 6 * TIMEOUT + SETTLE_CYCLES) * CLOCK_NS
                + 6.0 * real'(PERIODS + 2) * period_ns(scale, BANK_TOP);
        while (eoc !== 1'b1 && $realtime < limit) @(posedge clk);
        check(eoc === 1'b1, "eoc never rose");
    endtask

    // Drop the final decision, which changes the code one cycle ahead of the settling
    function automatic int trials_before_eoc();
        if (trial_count > 1 && settle_time - trial_time[trial_count - 1] < 2.5 * CLOCK_NS)
            return trial_count - 1;
        return trial_count;
    endfunction

    // Outputs must hold once the calibration is over
    task automatic check_hold(input logic [4:0] expected_code, input logic expected_fail);
        $display("%s: code %0d, cal_fail %b, cal_limit %b, eoc %.2f us after reset", case_name, code, cal_fail,
                 cal_limit, (eoc_time - release_time) / 1000.0);
        if (cal_limit === 1'b1) limit_raised++;
        if (expected_limit !== 1'bx)
            check(cal_limit === expected_limit, $sformatf("cal_limit is %b at code %0d, expected %b", cal_limit,
                                                          code, expected_limit));
        #3000.0;
        check(code === expected_code, $sformatf("code moved to %0d after eoc", code));
        check(eoc === 1'b1, "eoc fell after the end");
        check(cal_fail === expected_fail, $sformatf("cal_fail is %b after the end", cal_fail));
        check(cal_limit === expected_limit || expected_limit === 1'bx,
              $sformatf("cal_limit is %b after the end", cal_limit));
        check(osc_en === 1'b0 && lf_reset === 1'b0, "osc_en or lf_reset still high after eoc");
        check(q_en === 1'b1, "q_en low after eoc");
        check(output_errors == 0, $sformatf("enables and eoc disagreed on %0d cycles", output_errors));
        check(eoc_time - settle_time > (real'(SETTLE_CYCLES) - 0.5) * CLOCK_NS &&
              eoc_time - settle_time < (real'(SETTLE_CYCLES) + 0.5) * CLOCK_NS,
              $sformatf("q_en rose %.2f cycles ahead of eoc", (eoc_time - settle_time) / CLOCK_NS));
    endtask

    // Judge a completed search against the period equation
    task automatic check_search(input real scale, input real spread);
        logic [31:0] allowed;
        int          trials;
        int          bit_index;
        logic [4:0]  kept;
        logic [4:0]  expected_next;
        logic        keep;
        int          low;
        int          high;
        realtime     shortest;
        realtime     longest;

        allowed = allowed_codes(scale, spread);
        trials = trials_before_eoc();

        // The flag is expected at a bank end whose every possible count lies beyond the limit, and is
        // left open where the count range straddles it
        expected_limit = 1'b0;
        if (code == 5'd0 || code == 5'(BANK_TOP)) begin
            low  = count_low(scale, code, spread);
            high = count_high(scale, code, spread);
            if (real'(distance_bound(scale, code, spread, 1'b0)) > LIMIT_FRACTION * real'(TARGET))
                expected_limit = 1'b1;
            else if (real'(distance_bound(scale, code, spread, 1'b1)) > LIMIT_FRACTION * real'(TARGET))
                expected_limit = 1'bx;
        end
        check(eoc === 1'b1 && cal_fail === 1'b0, $sformatf("eoc %b, cal_fail %b", eoc, cal_fail));
        check(allowed[code] === 1'b1,
              $sformatf("rc_scale %.4f ended on code %0d, allowed %b", scale, code, allowed));
        check(trial_code[0] == RESET_CODE, $sformatf("first trial on code %0d", trial_code[0]));

        // Five bit trials, each kept only below the target
        check(trials == 6 || (trials == 5 && code == 5'd31),
              $sformatf("%0d trials ending on code %0d", trials, code));
        for (int t = 0; t < 5 && t < trials; t++) begin
            bit_index = 4 - t;
            low  = count_low(scale, trial_code[t], spread);
            high = count_high(scale, trial_code[t], spread);
            if (t < 4 && t + 1 < trials) begin
                keep = trial_code[t + 1][bit_index];
                expected_next = trial_code[t] & ~(5'd1 << bit_index);
                if (keep) expected_next = trial_code[t];
                expected_next = expected_next | (5'd1 << (bit_index - 1));
                check(trial_code[t + 1] == expected_next,
                      $sformatf("trial %0d on code %0d after code %0d", t + 2, trial_code[t + 1], trial_code[t]));
            end else if (t == 4 && trials == 6) begin
                keep = (trial_code[5] == trial_code[4] + 5'd1);
                check(trial_code[5] == trial_code[4] + 5'd1 || trial_code[5] == trial_code[4] - 5'd1,
                      $sformatf("neighbour trial on code %0d after code %0d", trial_code[5], trial_code[4]));
                check(code == trial_code[4] || code == trial_code[5],
                      $sformatf("code %0d is neither of the last two trials", code));
            end else begin
                keep = 1'b1;
            end
            if (keep)
                check(low < TARGET, $sformatf("bit %0d kept on code %0d with counts %0d to %0d",
                                              bit_index, trial_code[t], low, high));
            else
                check(high >= TARGET, $sformatf("bit %0d dropped on code %0d with counts %0d to %0d",
                                                bit_index, trial_code[t], low, high));
        end

        // Duration of the search from the trial periods
        shortest = real'(WAIT_CYCLES - 2) * CLOCK_NS;
        longest  = real'(WAIT_CYCLES + 4) * CLOCK_NS;
        for (int t = 0; t < trials; t++) begin
            shortest += real'(PERIODS) * period_ns(scale, trial_code[t]) - CLOCK_NS;
            longest  += real'(PERIODS + 1) * period_ns(scale, trial_code[t]) + 6.0 * CLOCK_NS;
        end
        check(settle_time - release_time >= shortest && settle_time - release_time <= longest,
              $sformatf("search took %.1f ns, expected %.1f to %.1f ns",
                        settle_time - release_time, shortest, longest));
    endtask

    // Judge a search that gave up on a stopped oscillator. The wait ends on a clock edge, while the
    // last oscillator edge takes two or three more cycles through the synchronizer.
    task automatic check_timeout();
        realtime wait_end;
        realtime waited;
        wait_end = release_time + real'(WAIT_CYCLES) * CLOCK_NS;
        check(eoc === 1'b1 && cal_fail === 1'b1, $sformatf("eoc %b, cal_fail %b", eoc, cal_fail));
        check(code === FALLBACK, $sformatf("fallback code %0d", code));
        if (rises == 0 || last_rise + 4.0 * CLOCK_NS < wait_end) begin
            waited = settle_time - release_time;
            check(waited >= real'(WAIT_CYCLES + TIMEOUT) * CLOCK_NS &&
                  waited <= real'(WAIT_CYCLES + TIMEOUT + 2) * CLOCK_NS,
                  $sformatf("gave up %.2f cycles after reset", waited / CLOCK_NS));
        end else begin
            waited = settle_time - last_rise;
            check(waited >= real'(TIMEOUT + 1) * CLOCK_NS && waited <= real'(TIMEOUT + 4) * CLOCK_NS,
                  $sformatf("gave up %.2f cycles after the last edge", waited / CLOCK_NS));
        end
    endtask

    // Name a case and start its calibration
    task automatic open_case(input string name, input real scale);
        case_name = name;
        cases++;
        start(scale);
    endtask

    // One calibration with a running oscillator
    task automatic search_case(input string name, input real scale, input real spread);
        open_case(name, scale);
        finish(scale);
        check_search(scale, spread);
        check_hold(code, 1'b0);
    endtask

    // One calibration whose oscillator stops after some rising edges
    task automatic stop_case(input string name, input real scale, input int edges, input logic level);
        open_case(name, scale);
        if (edges == 0) begin
            stuck_level = level;
            stuck = 1'b1;
        end else begin
            while (rises < edges && eoc !== 1'b1) @(posedge osc);
            check(eoc === 1'b0, "search ended before the oscillator stopped");
            #(period_ns(scale, BANK_TOP) / 4.0);
            stuck_level = level;
            stuck = 1'b1;
        end
        finish(scale);
        check_timeout();
        expected_limit = 1'b0;
        check_hold(FALLBACK, 1'b1);
    endtask

    // One calibration that must end on a bank end, with the flag given
    task automatic bank_end_case(input string name, input real count, input int bank_code, input logic flag);
        search_case(name, scale_for_count(count, bank_code), 0.0);
        check(code == bank_code[4:0], $sformatf("ended on code %0d, not %0d", code, bank_code));
        check(cal_limit === flag, $sformatf("cal_limit %b, expected %b", cal_limit, flag));
    endtask

    // Reset once in the middle of a search, then let the search run again
    task automatic reset_case(input string name, input real scale, input int edges, input real hold_ns);
        open_case(name, scale);
        if (edges == 0) #1000.0;
        else while (rises < edges) @(posedge osc);
        #(3.0 + real'($urandom(seed) % 20000) / 1000.0);
        seed = seed + 1;
        rst_n = 1'b0;
        #1.0;
        check(code === RESET_CODE && eoc === 1'b0 && cal_fail === 1'b0 && cal_limit === 1'b0 && osc_en === 1'b0
              && lf_reset === 1'b0 && q_en === 1'b0,
              $sformatf("outputs in reset: code %0d, eoc %b, cal_fail %b, cal_limit %b, osc_en %b, lf_reset %b, q_en %b",
                        code, eoc, cal_fail, cal_limit, osc_en, lf_reset, q_en));
        #(hold_ns);
        rst_n = 1'b1;
        finish(scale);
        check_search(scale, 0.0);
        check_hold(code, 1'b0);
    endtask

    // Stop a hung search, far beyond the longest run of every case together
    initial begin
        #100_000_000.0;
        $fatal(1, "testbench timed out");
    end

    real scale;
    real slow_count;
    int  edges;

    initial begin
        rst_n = 1'b0;
        #100.0;
        $display("cal_ctrl testbench: clock %.2f ns, target %0d counts over %0d periods", CLOCK_NS, TARGET, PERIODS);

        // Sweep RC across the bank and beyond both ends
        $display("sweep: rc_scale 0.55 to 1.80");
        for (int step = 0; step <= 125; step++) begin
            scale = 0.55 + 0.01 * real'(step);
            search_case($sformatf("sweep rc_scale %.2f", scale), scale, 0.0);
        end
        $display("sweep: %0d cases, %0d failures so far", cases, failures);

        // Land one count exactly on the target at every code
        $display("exact count: every code");
        for (int c = 0; c <= BANK_TOP; c++) begin
            scale = scale_for_count(real'(TARGET), c);
            search_case($sformatf("exact count at code %0d", c), scale, 0.0);
            check(code == c[4:0], $sformatf("exact count at code %0d gave code %0d", c, code));
        end
        $display("exact count: %0d cases, %0d failures so far", cases, failures);

        // Put the count at each bank end just inside and just beyond 2% of the target
        $display("bank ends: counts either side of the flag's limit");
        bank_end_case("top end, 126 to 127 counts", 126.4, BANK_TOP, 1'b0);
        bank_end_case("top end, 124 to 125 counts", 124.6, BANK_TOP, 1'b1);
        bank_end_case("bottom end, 129 to 130 counts", 129.6, 0, 1'b0);
        bank_end_case("bottom end, 131 to 132 counts", 131.4, 0, 1'b1);
        bank_end_case("top end far beyond the bank", 100.0, BANK_TOP, 1'b1);
        bank_end_case("bottom end far beyond the bank", 160.0, 0, 1'b1);
        search_case("search after a flagged one", 1.0, 0.0);
        check(cal_limit === 1'b0, "cal_limit still high after a new search");
        $display("bank ends: %0d cases, %0d failures so far", cases, failures);

        // Slow the oscillator far beyond the bank, between the counter's range and the timeout
        $display("slow oscillator");
        for (int i = 0; i < 4; i++) begin
            slow_count = (i == 0) ? 4160.0 : (i == 1) ? 6200.0 : (i == 2) ? 8250.0 : 12000.0;
            scale = scale_for_count(slow_count, 16);
            search_case($sformatf("slow oscillator, %0.0f counts at code 16", slow_count), scale, 0.0);
        end

        // Stop the oscillator from the start, low and high
        $display("stopped oscillator");
        oscillator.rc_scale = 1.0;
        stop_case("stopped low", 1.0, 0, 1'b0);
        stop_case("stopped high", 1.0, 0, 1'b1);

        // Stop it during the wait and at several points of the search
        for (int i = 0; i < 7; i++) begin
            edges = (i == 0) ? 3 : (i == 1) ? 9 : (i == 2) ? 14 : (i == 3) ? 19 : (i == 4) ? 30 : (i == 5) ? 45 : 53;
            stop_case($sformatf("stops after %0d edges", edges), 1.0, edges, i % 2);
        end
        $display("stopped oscillator: %0d cases, %0d failures so far", cases, failures);

        // Reset during the wait and at several points of the search, short and long
        $display("reset during calibration");
        reset_case("reset during the wait", 1.0, 0, 100.0);
        for (int i = 0; i < 4; i++) begin
            edges = (i == 0) ? 5 : (i == 1) ? 20 : (i == 2) ? 40 : 56;
            reset_case($sformatf("reset after %0d edges, 100 ns", edges), 0.9 + 0.05 * i, edges, 100.0);
            reset_case($sformatf("reset after %0d edges, 2 us", edges), 1.3 - 0.05 * i, edges, 2000.0);
        end

        // Clear cal_fail by a reset after a failed search
        stop_case("stopped before a reset", 1.0, 0, 1'b0);
        search_case("search after a failed one", 1.0, 0.0);
        $display("reset during calibration: %0d cases, %0d failures so far", cases, failures);

        // Add chatter at every edge, pulses in mid-phase and a burst while the oscillator starts
        $display("glitching oscillator");
        chatter = 1'b1;
        for (int step = 0; step <= 12; step++) begin
            scale = 0.6 + 0.1 * real'(step);
            search_case($sformatf("chatter, rc_scale %.2f", scale), scale, 3.5 / CLOCK_NS);
        end
        chatter = 1'b0;
        spikes = 1'b1;
        for (int step = 0; step <= 12; step++) begin
            scale = 0.6 + 0.1 * real'(step);
            search_case($sformatf("mid-phase pulses, rc_scale %.2f", scale), scale, 0.0);
        end
        spikes = 1'b0;
        for (int step = 0; step <= 4; step++) begin
            scale = 0.8 + 0.1 * real'(step);
            fork
                search_case($sformatf("start-up burst, rc_scale %.2f", scale), scale, 0.0);
                begin
                    @(posedge osc_en);
                    repeat (840) #0.715 burst = ~burst;
                    burst = 1'b0;
                end
            join
        end
        $display("glitching oscillator: %0d cases, %0d failures so far", cases, failures);

        $display("cases: %0d, checks: %0d, cal_limit raised in %0d", cases, checks, limit_raised);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
