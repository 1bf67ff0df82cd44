// Calibration search with the real-number model
`timescale 1ns / 1ps

// The model at one corner
// Icarus cannot pass a parameter into a string-typed parameter, only a
// literal, so each corner's model is instantiated by name.
module corner_model #(parameter CORNER = "tt") (
    input  logic [3:0] code,
    input  real        detune,
    output real        gain_db
);

    real s11_db, iip3_dbm;

    if (CORNER == "tt") begin : corner
        listune_model #(.CORNER("tt")) model (.code(code), .detune(detune), .gain_db(gain_db),
                                              .s11_db(s11_db), .iip3_dbm(iip3_dbm));
    end else if (CORNER == "ss_hot") begin : corner
        listune_model #(.CORNER("ss_hot")) model (.code(code), .detune(detune), .gain_db(gain_db),
                                                  .s11_db(s11_db), .iip3_dbm(iip3_dbm));
    end else if (CORNER == "ss_cold") begin : corner
        listune_model #(.CORNER("ss_cold")) model (.code(code), .detune(detune), .gain_db(gain_db),
                                                   .s11_db(s11_db), .iip3_dbm(iip3_dbm));
    end else if (CORNER == "ff_cold") begin : corner
        listune_model #(.CORNER("ff_cold")) model (.code(code), .detune(detune), .gain_db(gain_db),
                                                   .s11_db(s11_db), .iip3_dbm(iip3_dbm));
    end else begin : corner
        initial $fatal(1, "no model corner %s", CORNER);
    end

endmodule


// One corner's chips, run one after another on their own cal_fsm
module logic_lane #(
    parameter        CORNER         = "tt",
    parameter int    SEED           = 1,
    parameter int    CHIPS          = 200,
    parameter int    SWEEP_CHIPS    = 2,
    parameter real   SLOPE_V_PER_DB = 22.5e-3,
    parameter real   RIPPLE_V       = 0.2e-3,
    parameter real   SETTLE_NS      = 12.0,
    parameter real   VTUNE_FAST_NS  = 3.2,
    parameter real   VTUNE_SLOW_NS  = 3.4
) (
    input logic clk
);

    // Comparator error sigma, offset bench over 30 samples, worst corner
    localparam real OFFSET_SIGMA_V = 1.15e-3;

    // Latch memory: a prior decision 3 mV to either side moved the threshold
    // by 0.25 mV at most in the offset bench (design review, finding 17)
    localparam real HYSTERESIS_MAX_V = 0.25e-3;

    // Band centre within 3.3 % of 2.44 GHz over every corner and mismatch sample (CI run)
    localparam real DETUNE_SPAN = 0.033;

    // Held level with no tone, so that the held voltage stays in the comparator's range
    localparam real DETECTOR_TOP_V = 0.6;

    localparam real DONE_LIMIT_NS = 700.0;
    localparam real LOSS_LIMIT_DB = 0.5;
    localparam real DONE_WAIT_NS  = 800.0;
    localparam int  PARKED_CYCLES = 8;

    localparam int  SWEEP_PHASES = 25;

    // Calibration sequence: two synchroniser edges, then four 10 ns cycles a code
    localparam int  SYNC_EDGES   = 2;
    localparam int  CODE_CYCLES  = 4;
    localparam real PERIOD_NS    = 10.0;

    // Analog time step, offset by half a step so that no update meets a clock edge
    localparam real STEP_NS      = 0.5;
    localparam int  CYCLE_STEPS  = $rtoi(PERIOD_NS / STEP_NS + 0.5);
    localparam int  CODE_STEPS   = CODE_CYCLES * CYCLE_STEPS;
    localparam int  FAST_STEPS   = CYCLE_STEPS;
    localparam int  HOLD_STEP    = 2 * CYCLE_STEPS - 1;
    localparam int  SETTLE_STROBE_STEP = CYCLE_STEPS / 2 - 1;
    localparam int  SAMPLE_STROBE_STEP = CYCLE_STEPS + CYCLE_STEPS / 2 - 1;
    localparam real HELD_TOLERANCE_V = 1e-6;

    // First-order settling of vtune and of the detector, as a factor for each step
    // The detector's settle time is to 1 %, which takes 4.6 time constants.
    localparam real DETECTOR_TAU_NS = SETTLE_NS / $ln(100.0);
    localparam real KEEP_DETECTOR   = $exp(-STEP_NS / DETECTOR_TAU_NS);
    localparam real KEEP_VTUNE_FAST = $exp(-STEP_NS / VTUNE_FAST_NS);
    localparam real KEEP_VTUNE_SLOW = $exp(-STEP_NS / VTUNE_SLOW_NS);

    initial $display("model: corner %s detector settles to 1 %% in %0.1f ns, ripple %0.3f mV, vtune %0.1f ns fast and %0.1f ns slow",
                     CORNER, SETTLE_NS, RIPPLE_V * 1e3, VTUNE_FAST_NS, VTUNE_SLOW_NS);

    int  chips_run   = 0;
    int  checks      = 0;
    int  failures    = 0;
    real worst_loss  = 0.0;
    real latest_done = 0.0;
    int  chosen [16];
    bit  finished    = 1'b0;

    // Logic under test
    logic       rst_n = 1'b1;
    logic       dec   = 1'b0;

    `include "cal_fsm_harness.svh"

    // Chip draws
    integer seed = SEED;
    real    detune = 0.0;
    real    offset = 0.0;
    real    hysteresis = 0.0;
    real    ripple [16];
    real    gain_table [16];

    // Model at the applied code, and a second one to tabulate every code
    real        gain_db;
    logic [3:0] probe_code = 4'd0;
    real        probe_gain;

    corner_model #(.CORNER(CORNER)) chip (.code(code), .detune(detune), .gain_db(gain_db));
    corner_model #(.CORNER(CORNER)) probe (.code(probe_code), .detune(detune), .gain_db(probe_gain));

    // Held voltage falls as the tone grows
    function automatic real held_level(input real gain);
        return DETECTOR_TOP_V - SLOPE_V_PER_DB * gain;
    endfunction

    // Advance vtune and the detector by one step
    // vtune moves the gain toward the applied code's, fast while fast is high,
    // and the detector follows the gain that vtune has reached.
    task automatic advance(inout real reached_gain, inout real detector, input real code_gain, input bit fast_on);
        real target;
        reached_gain = code_gain + (reached_gain - code_gain) * (fast_on ? KEEP_VTUNE_FAST : KEEP_VTUNE_SLOW);
        target       = held_level(reached_gain);
        detector     = target + (detector - target) * KEEP_DETECTOR;
    endtask

    // Detector output with the ripple of the applied code, and the two holds
    // Each hold tracks while its sample is high and keeps the last value it saw.
    real reached_gain = 0.0;
    real detector_raw = 0.0;
    real detector_v   = 0.0;
    real hold_a       = 0.0;
    real hold_b       = 0.0;

    initial begin
        #(STEP_NS / 2.0);
        forever begin
            if ((^code) !== 1'bx) begin
                advance(reached_gain, detector_raw, gain_db, fast === 1'b1);
                detector_v = detector_raw + ripple[code];
            end
            #(STEP_NS);
        end
    end

    always @(sample_a, detector_v) if (sample_a === 1'b1) hold_a = detector_v;
    always @(sample_b, detector_v) if (sample_b === 1'b1) hold_b = detector_v;

    function automatic real abs_difference(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // Latch decision with the chip's offset and memory
    function automatic bit decide(input real margin, input bit last);
        return last ? margin > -hysteresis : margin > hysteresis;
    endfunction

    // Compare on the falling edge and hold dec through the next rising edge
    // The holds enter the comparator crossed, so dec = 1 says that the hold
    // on the logic's positive side (A while swap is low) has the lower voltage.
    bit latch_state = 1'b0;

    always @(negedge clk) begin : strobe
        real margin;
        margin = (swap === 1'b1 ? hold_a - hold_b : hold_b - hold_a) + offset;
        latch_state = decide(margin, latch_state);
        dec <= #1.0 latch_state;
    end

    // Expected search, from the calibration sequence
    // The same vtune, detector and latch models run along the schedule of the
    // sequence rather than along the logic's outputs. Code 0 goes to hold A,
    // and both holds carry the settled level of code 0 when the search starts.
    int  expected_code;
    bit  expected_new_in_a [16];
    real expected_new_v [16];
    real expected_best_v [16];

    task automatic expect_search();
        real gain, detector, new_v, best_v;
        bit  state, best_in_a, first_says_new, second_says_new;

        gain      = gain_table[0];
        detector  = held_level(gain);
        best_v    = detector + ripple[0];
        best_in_a = 1'b0;
        state     = decide(offset, 1'b0);
        expected_code = 0;

        for (int k = 0; k < 16; k++) begin
            expected_new_in_a[k] = !best_in_a;

            // Settle and sample: the new hold tracks, and swap routes (new, best)
            for (int step = 0; step < CODE_STEPS; step++) begin
                advance(gain, detector, gain_table[k], step < FAST_STEPS);
                if (step <= HOLD_STEP) new_v = detector + ripple[k];
                if (step == SETTLE_STROBE_STEP || step == SAMPLE_STROBE_STEP)
                    state = decide(best_v - new_v + offset, state);
            end
            expected_new_v[k]  = new_v;
            expected_best_v[k] = best_v;

            // Compare routes (new, best), compare swapped (best, new)
            state           = decide(best_v - new_v + offset, state);
            first_says_new  = state;
            state           = decide(new_v - best_v + offset, state);
            second_says_new = !state;

            if (k == 0 || (first_says_new && second_says_new)) begin
                expected_code = k;
                best_v        = new_v;
                best_in_a     = expected_new_in_a[k];
            end
        end
    endtask

    // Reset release of the sweep in ns after a rising edge: three within 100 ps
    // of each rising edge and 0.5 ns steps between them
    function automatic real sweep_release(input int step);
        if (step < 3) return 0.02 + 0.03 * step;
        if (step >= SWEEP_PHASES - 3) return 9.92 + 0.03 * (step - SWEEP_PHASES + 3);
        return 0.5 * (step - 2);
    endfunction

    task automatic check(input bit ok, input int index, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s chip %0d: %s", CORNER, index, what);
        end
    endtask

    // Count unknown outputs from each reset on
    bit watching = 1'b0;
    int unknown_changes = 0;

    always @(code, sample_a, sample_b, swap, fast, done)
        if (watching && !outputs_known()) unknown_changes++;

    // Draw one chip and tabulate its model gain
    task automatic draw_chip();
        detune     = DETUNE_SPAN * $dist_uniform(seed, -100000, 100000) / 100000.0;
        offset     = OFFSET_SIGMA_V * $dist_normal(seed, 0, 100000) / 100000.0;
        hysteresis = HYSTERESIS_MAX_V * $dist_uniform(seed, 0, 100000) / 100000.0;

        // Draw the ripple once for each code, because a hold keeps the ripple of the instant it opens
        foreach (ripple[k])
            ripple[k] = RIPPLE_V * ($dist_uniform(seed, -50000, 50000) / 100000.0);

        for (int k = 0; k < 16; k++) begin
            probe_code = k[3:0];
            #0.001;
            gain_table[k] = probe_gain;
        end
    endtask

    // Count the cycles where one output leaves the sequence, and name the first
    task automatic tally(input bit wrong, inout int count, inout string first, input int k, input int phase);
        if (!wrong) return;
        if (count == 0) first = $sformatf("code %0d cycle %0d", k, phase);
        count++;
    endtask

    // Run one search from reset and check it cycle by cycle against the sequence
    task automatic run_search(input int index, input real release_phase,
                              output int signature, output int edges);
        real        released_at, done_at, loss, peak, new_v, best_v;
        int         cycle, k, phase;
        int         sync_errors, code_errors, fast_errors, sample_errors, swap_errors, held_errors;
        string      code_first, fast_first, sample_first, swap_first, held_first;
        bit         new_in_a;
        logic [3:0] final_code;

        // Assert reset with the clock running and power up the comparator latch
        @(posedge clk);
        #3.0;
        rst_n = 1'b0;
        watching = 1'b1;
        unknown_changes = 0;
        latch_state = 1'b0;
        #0.01;
        check(outputs_known() && outputs_in_reset(), index, "outputs at reset assertion");
        repeat (3) @(posedge clk);
        #0.5;
        check(outputs_known() && outputs_in_reset(), index, "outputs held in reset over clock edges");

        // Release at the chosen point of the clock period
        @(posedge clk);
        #(release_phase);
        rst_n = 1'b1;
        released_at = $realtime;
        expect_search();

        // Follow the outputs edge by edge until done
        signature     = 0;
        edges         = 0;
        done_at       = -1.0;
        sync_errors   = 0;
        code_errors   = 0;
        fast_errors   = 0;
        sample_errors = 0;
        swap_errors   = 0;
        held_errors   = 0;
        while (done_at < 0.0 && $realtime - released_at < DONE_WAIT_NS) begin
            @(posedge clk);
            #0.5;
            edges++;
            signature = signature * 31 + {code, sample_a, sample_b, swap, fast, done};
            if (done === 1'b1) done_at = $realtime - 0.5;

            // Synchroniser edges keep the reset state
            if (edges <= SYNC_EDGES) begin
                if (!outputs_known() || !outputs_in_reset()) sync_errors++;
                continue;
            end

            // Done rises on the edge after code 15's last decision
            cycle = edges - SYNC_EDGES - 1;
            if (cycle >= 16 * CODE_CYCLES) begin
                tally(done !== 1'b1 || code !== expected_code[3:0], code_errors, code_first, 16, 0);
                continue;
            end
            k        = cycle / CODE_CYCLES;
            phase    = cycle % CODE_CYCLES;
            new_in_a = expected_new_in_a[k];

            // Settle, sample, compare and compare swapped
            // swap routes (new, best) until compare swapped, which routes (best, new).
            tally(code !== k[3:0] || done !== 1'b0, code_errors, code_first, k, phase);
            tally(fast !== (phase == 0), fast_errors, fast_first, k, phase);
            if (phase < 2)
                tally(sample_a !== new_in_a || sample_b !== !new_in_a, sample_errors, sample_first, k, phase);
            else
                tally(sample_a !== 1'b0 || sample_b !== 1'b0, sample_errors, sample_first, k, phase);
            tally(swap !== (phase == 3 ? new_in_a : !new_in_a), swap_errors, swap_first, k, phase);

            // Both holds are closed through compare and carry what the sequence left on them
            if (phase == 2) begin
                new_v  = new_in_a ? hold_a : hold_b;
                best_v = new_in_a ? hold_b : hold_a;
                tally(!(abs_difference(new_v, expected_new_v[k]) <= HELD_TOLERANCE_V &&
                        abs_difference(best_v, expected_best_v[k]) <= HELD_TOLERANCE_V),
                      held_errors, held_first, k, phase);
            end
        end

        check(sync_errors == 0, index, $sformatf("outputs left reset on %0d synchroniser edges", sync_errors));
        check(code_errors == 0, index, $sformatf("code or done off the sequence on %0d edges, first at %s",
                                                 code_errors, code_first));
        check(fast_errors == 0, index, $sformatf("fast off the sequence in %0d cycles, first at %s",
                                                 fast_errors, fast_first));
        check(sample_errors == 0, index, $sformatf("sample_a or sample_b off the sequence in %0d cycles, first at %s",
                                                   sample_errors, sample_first));
        check(swap_errors == 0, index, $sformatf("swap off the sequence in %0d cycles, first at %s",
                                                 swap_errors, swap_first));
        check(held_errors == 0, index, $sformatf("held levels off the sequence for %0d codes, first at %s",
                                                 held_errors, held_first));

        check(done_at > 0.0, index, "done rises");
        if (done_at < 0.0) return;
        check(done_at - released_at <= DONE_LIMIT_NS, index,
              $sformatf("done %0.1f ns after the release at %0.2f ns past an edge",
                        done_at - released_at, release_phase));
        if (done_at - released_at > latest_done) latest_done = done_at - released_at;

        // Chosen code against the expected search and the model peak
        final_code = code;
        check(code === expected_code[3:0], index,
              $sformatf("code %0d, expected %0d (detune %0.4f, offset %0.3f mV)",
                        code, expected_code, detune, offset * 1e3));
        peak = gain_table[0];
        foreach (gain_table[i]) if (gain_table[i] > peak) peak = gain_table[i];
        loss = peak - gain_table[code];
        check(loss <= LOSS_LIMIT_DB, index, $sformatf("code %0d loses %0.3f dB", code, loss));
        if (loss > worst_loss) worst_loss = loss;

        // The code stays put once done is high
        repeat (PARKED_CYCLES) begin
            @(posedge clk);
            #0.5;
            check(done === 1'b1 && code === final_code && !fast && !sample_a && !sample_b, index,
                  "code and done parked");
        end
        check(unknown_changes == 0, index, $sformatf("%0d unknown output changes", unknown_changes));
    endtask

    initial begin
        int signature, edges, first_signature, first_edges;
        int index;
        real phase;

        foreach (chosen[k]) chosen[k] = 0;

        // Same chip released at every phase of the clock
        for (index = 0; index < SWEEP_CHIPS; index++) begin
            draw_chip();
            for (int step = 0; step < SWEEP_PHASES; step++) begin
                run_search(index, sweep_release(step), signature, edges);
                if (step == 0) begin
                    first_signature = signature;
                    first_edges     = edges;
                end else begin
                    check(signature == first_signature && edges == first_edges, index,
                          $sformatf("release at %0.2f ns repeats the search", sweep_release(step)));
                end
            end
            chips_run++;
            chosen[code]++;
        end

        // Chips with their own spreads, each released at a drawn phase
        for (; index < CHIPS; index++) begin
            draw_chip();
            phase = $dist_uniform(seed, 20, 9980) / 1000.0;
            run_search(index, phase, signature, edges);
            chips_run++;
            chosen[code]++;
            if ((index + 1) % 50 == 0) $display("corner %s: %0d of %0d chips", CORNER, index + 1, CHIPS);
        end

        $display("corner %s: %0d chips, %0d checks, %0d failed, worst loss %0.4f dB, latest done %0.1f ns",
                 CORNER, chips_run, checks, failures, worst_loss, latest_done);
        $display("corner %s chosen codes: %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                 CORNER, chosen[0], chosen[1], chosen[2], chosen[3], chosen[4], chosen[5], chosen[6],
                 chosen[7], chosen[8], chosen[9], chosen[10], chosen[11], chosen[12], chosen[13],
                 chosen[14], chosen[15]);
        finished = 1'b1;
    end

endmodule


module logic_tb;

    localparam int CHIPS = 200;

    // vtune time constants at the tune_gm gates, dac bench at ss_cold
    // The switch barely conducts there, so the 4.2 kohm feed resistors set both.
    localparam real VTUNE_FAST_NS = 3.2;
    localparam real VTUNE_SLOW_NS = 3.4;

    logic clk = 1'b0;
    always #5.0 clk = !clk;

    // Detector slope, settling to 1 % and ripple at the hold, detector bench
    // on the schematic, one run at each corner. The slope is twice the step
    // for 0.5 dB with S21 at 11 dB, the lesser of the bench's two ends.
    logic_lane #(.CORNER("tt"), .SEED(101), .CHIPS(CHIPS), .SLOPE_V_PER_DB(56.7e-3),
                 .RIPPLE_V(0.141e-3), .SETTLE_NS(10.2),
                 .VTUNE_FAST_NS(VTUNE_FAST_NS), .VTUNE_SLOW_NS(VTUNE_SLOW_NS)) lane_tt (.clk(clk));
    logic_lane #(.CORNER("ss_hot"), .SEED(202), .CHIPS(CHIPS), .SLOPE_V_PER_DB(53.2e-3),
                 .RIPPLE_V(0.068e-3), .SETTLE_NS(14.3),
                 .VTUNE_FAST_NS(VTUNE_FAST_NS), .VTUNE_SLOW_NS(VTUNE_SLOW_NS)) lane_ss_hot (.clk(clk));
    logic_lane #(.CORNER("ss_cold"), .SEED(303), .CHIPS(CHIPS), .SLOPE_V_PER_DB(82.9e-3),
                 .RIPPLE_V(0.116e-3), .SETTLE_NS(13.5),
                 .VTUNE_FAST_NS(VTUNE_FAST_NS), .VTUNE_SLOW_NS(VTUNE_SLOW_NS)) lane_ss_cold (.clk(clk));
    logic_lane #(.CORNER("ff_cold"), .SEED(404), .CHIPS(CHIPS), .SLOPE_V_PER_DB(58.6e-3),
                 .RIPPLE_V(0.279e-3), .SETTLE_NS(10.2),
                 .VTUNE_FAST_NS(VTUNE_FAST_NS), .VTUNE_SLOW_NS(VTUNE_SLOW_NS)) lane_ff_cold (.clk(clk));


    initial begin
        int  chips, checks, failures;
        real worst_loss, latest_done;

        wait (lane_tt.finished && lane_ss_hot.finished && lane_ss_cold.finished && lane_ff_cold.finished);
        chips    = lane_tt.chips_run + lane_ss_hot.chips_run + lane_ss_cold.chips_run + lane_ff_cold.chips_run;
        checks   = lane_tt.checks + lane_ss_hot.checks + lane_ss_cold.checks + lane_ff_cold.checks;
        failures = lane_tt.failures + lane_ss_hot.failures + lane_ss_cold.failures + lane_ff_cold.failures;
        worst_loss  = lane_tt.worst_loss;
        latest_done = lane_tt.latest_done;
        if (lane_ss_hot.worst_loss > worst_loss) worst_loss = lane_ss_hot.worst_loss;
        if (lane_ss_cold.worst_loss > worst_loss) worst_loss = lane_ss_cold.worst_loss;
        if (lane_ff_cold.worst_loss > worst_loss) worst_loss = lane_ff_cold.worst_loss;
        if (lane_ss_hot.latest_done > latest_done) latest_done = lane_ss_hot.latest_done;
        if (lane_ss_cold.latest_done > latest_done) latest_done = lane_ss_cold.latest_done;
        if (lane_ff_cold.latest_done > latest_done) latest_done = lane_ff_cold.latest_done;
        $display("summary: %0d chips, %0d checks, %0d failed, worst loss %0.4f dB, latest done %0.1f ns",
                 chips, checks, failures, worst_loss, latest_done);
        $finish;
    end

    // Stop a hung run without a summary
    initial begin
        #5ms;
        $display("timeout");
        $finish;
    end

endmodule
