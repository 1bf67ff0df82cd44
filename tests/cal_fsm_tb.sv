// Calibration search testbench
`timescale 1ns / 1ps

module cal_fsm_tb;

    localparam real PERIOD = 10.0;
    localparam real DONE_LIMIT_NS = 680.0;
    localparam real DONE_EARLIEST_NS = 660.0;
    localparam int  SYNC_CYCLES = 2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dec = 1'b0;

    `include "cal_fsm_harness.svh"

    always #(PERIOD / 2) clk = !clk;

    // Detector levels and comparator offset of the running case, in volts
    real level [0:15];
    real offset;
    real hold_a = 0.0;
    real hold_b = 0.0;

    // Track the detector on whichever hold is open
    always @(sample_a, code) if (sample_a === 1'b1) hold_a = level[code];
    always @(sample_b, code) if (sample_b === 1'b1) hold_b = level[code];

    // Compare while clk is low and keep the answer through the next rising edge
    real positive, negative;
    always @(negedge clk) begin
        positive = swap ? hold_b : hold_a;
        negative = swap ? hold_a : hold_b;
        #0.3 dec = (positive - negative) > offset;
    end

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("  FAIL %s", what);
        end
    endtask

    // Count any unknown output once the first reset is asserted
    bit reset_seen = 1'b0;
    int unknown_changes = 0;
    always @(code, sample_a, sample_b, swap, fast, done)
        if (reset_seen && !outputs_known()) begin
            unknown_changes++;
            $display("  unknown output at %0.3f ns", $realtime);
        end

    // Reference search with the same comparator rule
    function automatic int expected_code();
        int  best;
        bit  d1, d2;
        best = 0;
        for (int k = 1; k < 16; k++) begin
            d1 = (level[k] - level[best]) > offset;
            d2 = (level[best] - level[k]) > offset;
            if (d1 && !d2) best = k;
        end
        return best;
    endfunction

    // Run one search and check it cycle by cycle
    task automatic run_case(input string name, input int expected,
                            input real release_phase, input int abort_cycle);
        int   sequence_errors, swap_errors, hold_errors, unknown_errors;
        int   winner;
        bit   new_in_a, best_in_a, d1, d2;
        bit   last_sample_a, last_sample_b, last_swap;
        real  released_at, done_at;
        int   phase, step;

        $display("case %s: expect code %0d", name, expected);
        check(expected_code() == expected, {name, ": reference agrees with the stated answer"});

        sequence_errors = 0;
        swap_errors     = 0;
        hold_errors     = 0;
        unknown_errors  = 0;

        // Hold reset and check the reset state
        rst_n = 1'b0;
        #1;
        check(outputs_known() && outputs_in_reset(), {name, ": reset state"});
        repeat (3) @(posedge clk);
        #1;
        check(outputs_known() && outputs_in_reset(), {name, ": reset held over clock edges"});

        // Release reset at the chosen point in the cycle
        @(posedge clk);
        #(release_phase);
        rst_n = 1'b1;
        released_at = $realtime;

        // Stay in reset through the synchroniser
        repeat (SYNC_CYCLES) begin
            @(posedge clk);
            #0.01;
            if (!outputs_known() || !outputs_in_reset()) sequence_errors++;
        end

        best_in_a     = 1'b0;
        winner        = 0;
        last_sample_a = 1'b0;
        last_sample_b = 1'b0;
        last_swap     = 1'b0;

        for (int cycle = 0; cycle < 64; cycle++) begin
            @(posedge clk);
            #1;
            step     = cycle / 4;
            phase    = cycle % 4;
            new_in_a = !best_in_a;

            if (!outputs_known()) unknown_errors++;

            // Optional reset in the middle of the search
            if (cycle == abort_cycle) begin
                rst_n = 1'b0;
                #0.5;
                check(outputs_known() && outputs_in_reset(), {name, ": asynchronous reset mid-search"});
                #2;
                run_case({name, " after reset"}, expected, 4.0, -1);
                return;
            end

            // Check the cycle against the schedule
            if (code !== step[3:0] || done !== 1'b0 || fast !== (phase == 0))
                sequence_errors++;
            if (phase < 2) begin
                if (sample_a !== new_in_a || sample_b !== !new_in_a) hold_errors++;
            end else if (sample_a !== 1'b0 || sample_b !== 1'b0) begin
                hold_errors++;
            end
            if (swap !== (phase == 3 ? new_in_a : !new_in_a)) swap_errors++;

            // Swap must never move on the edge that opens a hold
            if (((last_sample_a && !sample_a) || (last_sample_b && !sample_b)) && swap !== last_swap)
                swap_errors++;

            last_sample_a = sample_a;
            last_sample_b = sample_b;
            last_swap     = swap;

            // Follow the decisions as the logic sees them
            if (phase == 3) begin
                @(negedge clk);
                #1;
                d1 = (new_in_a ? hold_a - hold_b : hold_b - hold_a) > offset;
                d2 = (new_in_a ? hold_b - hold_a : hold_a - hold_b) > offset;
                if (step == 0 || (d1 && !d2)) begin
                    winner    = step;
                    best_in_a = new_in_a;
                end
            end
        end

        // Wait for done and time it from the release
        @(posedge clk);
        #1;
        done_at = $realtime - 1.0;
        check(done === 1'b1, {name, ": done after 64 cycles"});
        $display("  done %0.1f ns after reset release", done_at - released_at);
        check(done_at - released_at <= DONE_LIMIT_NS && done_at - released_at > DONE_EARLIEST_NS,
              $sformatf("%s: done timing, release %0.2f ns after a rising edge", name, release_phase));
        check(code === expected[3:0] && winner == expected, $sformatf("%s: chosen code %0d", name, code));
        check(!sample_a && !sample_b && fast, {name, ": no hold tracks and fast settles the best code"});
        if (!outputs_known()) unknown_errors++;
        last_swap = swap;

        // Stay parked until the next reset
        repeat (8) begin
            @(posedge clk);
            #1;
            if (done !== 1'b1 || code !== expected[3:0] || sample_a !== 1'b0 || sample_b !== 1'b0
                || fast !== 1'b0 || swap !== last_swap)
                sequence_errors++;
            last_swap = swap;
            if (!outputs_known()) unknown_errors++;
        end

        check(sequence_errors == 0, $sformatf("%s: code, fast and done schedule (%0d errors)", name, sequence_errors));
        check(hold_errors == 0, $sformatf("%s: one tracking hold, never the best (%0d errors)", name, hold_errors));
        check(swap_errors == 0, $sformatf("%s: swap routing and edges (%0d errors)", name, swap_errors));
        check(unknown_errors == 0, $sformatf("%s: no unknown output (%0d errors)", name, unknown_errors));
    endtask

    // Level profiles
    task automatic set_peak(input int peak, input real step);
        for (int k = 0; k < 16; k++) level[k] = 0.1 - step * (k > peak ? k - peak : peak - k);
    endtask

    task automatic set_ramp(input real step);
        for (int k = 0; k < 16; k++) level[k] = 0.05 + step * k;
    endtask

    task automatic set_flat();
        for (int k = 0; k < 16; k++) level[k] = 0.08;
    endtask

    integer seed = 11;
    real RELEASE_PHASES [] = '{0.05, 0.1, 1.0, 2.5, 4.95, 5.0, 5.05, 7.5, 9.0, 9.9, 9.95};

    initial begin
        // Assert reset from power-up, before any clock edge
        #0.1 rst_n = 1'b0;
        #0.4;
        check(outputs_known() && outputs_in_reset(), "outputs at time zero under reset");
        reset_seen = 1'b1;

        // Release at points across one clock period, 50 ps from either edge included
        set_peak(7, 12e-3);
        offset = 1.6e-3;
        foreach (RELEASE_PHASES[index])
            run_case($sformatf("release %0.2f ns after a rising edge", RELEASE_PHASES[index]), 7,
                     RELEASE_PHASES[index], -1);

        // Peak inside the range with both offset signs
        set_peak(9, 12e-3);
        offset = 1.6e-3;
        run_case("peak 9, offset +1.6 mV", 9, 5.0, -1);
        offset = -1.6e-3;
        run_case("peak 9, offset -1.6 mV", 9, 0.5, -1);

        // Rising and falling profiles
        set_ramp(5e-3);
        offset = 1.6e-3;
        run_case("rising, offset +1.6 mV", 15, 9.5, -1);
        set_ramp(-5e-3);
        run_case("falling, offset +1.6 mV", 0, 2.5, -1);
        set_peak(2, 12e-3);
        offset = -1.6e-3;
        run_case("peak 2, offset -1.6 mV", 2, 7.0, -1);

        // A rise smaller than the offset must not win
        set_flat();
        level[6] = 0.081;
        offset = 2.5e-3;
        run_case("1 mV rise, offset +2.5 mV", 0, 5.0, -1);
        offset = -2.5e-3;
        run_case("1 mV rise, offset -2.5 mV", 0, 5.0, -1);
        level[6] = 0.0835;
        run_case("3.5 mV rise, offset -2.5 mV", 6, 5.0, -1);

        // Ties keep the earlier code
        set_flat();
        offset = 0.0;
        run_case("all equal, no offset", 0, 5.0, -1);
        offset = 1e-3;
        run_case("all equal, offset +1 mV", 0, 5.0, -1);
        offset = -1e-3;
        run_case("all equal, offset -1 mV", 0, 5.0, -1);
        set_flat();
        level[4]  = 0.1;
        level[11] = 0.1;
        offset = 0.0;
        run_case("equal peaks at 4 and 11", 4, 5.0, -1);

        // Reset in the middle of a search
        set_peak(12, 12e-3);
        offset = 1.6e-3;
        run_case("reset at cycle 30", 12, 3.0, 30);

        // Seeded random profiles against the reference search
        for (int trial = 0; trial < 20; trial++) begin
            for (int k = 0; k < 16; k++) level[k] = 0.06 + 1e-3 * ($unsigned($random(seed)) % 40);
            offset = 1e-3 * (($unsigned($random(seed)) % 7) - 3.0);
            run_case($sformatf("random %0d", trial), expected_code(), 0.5 + (trial % 9), -1);
        end

        check(unknown_changes == 0, $sformatf("no unknown output after the first reset (%0d changes)",
                                              unknown_changes));
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Stop a hung run
    initial begin
        #2ms;
        $display("timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
