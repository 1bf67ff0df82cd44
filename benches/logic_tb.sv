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
    parameter real   RIPPLE_V       = 0.3e-3
) (
    input logic clk
);

    // Comparator offset sigma, comparator_offset row at tt (30 samples)
    localparam real OFFSET_SIGMA_V = 1.33e-3;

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
    function automatic real held_level(input real gain, input real ripple_v);
        return DETECTOR_TOP_V - SLOPE_V_PER_DB * gain + ripple_v;
    endfunction

    // Detector output and the two holds, each tracking while its sample is high
    real detector_v = 0.0;
    real hold_a = 0.0;
    real hold_b = 0.0;

    event chip_drawn;

    always @(gain_db, code, chip_drawn)
        if ((^code) !== 1'bx) detector_v = held_level(gain_db, ripple[code]);

    always @(sample_a, detector_v) if (sample_a === 1'b1) hold_a = detector_v;
    always @(sample_b, detector_v) if (sample_b === 1'b1) hold_b = detector_v;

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

    // Reference search on the same held levels
    // The strobes of settle and sample see the inputs of the first decision,
    // so only the two decisions of each code move the latch state.
    function automatic int reference_code();
        real best_v, new_v;
        bit  state, d1, d2;
        int  best;

        state  = decide(offset, 1'b0);
        best   = 0;
        best_v = held_level(gain_table[0], ripple[0]);
        for (int k = 0; k < 16; k++) begin
            new_v = held_level(gain_table[k], ripple[k]);
            d1    = decide(best_v - new_v + offset, state);
            d2    = decide(new_v - best_v + offset, d1);
            state = d2;
            if (k == 0 || (d1 && !d2)) begin
                best   = k;
                best_v = new_v;
            end
        end
        return best;
    endfunction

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
        -> chip_drawn;
    endtask

    // Run one search from reset and check it
    task automatic run_search(input int index, input real release_phase,
                              output int signature, output int edges);
        real        released_at, done_at, loss, peak;
        int         expected;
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

        // Follow the outputs edge by edge until done
        signature = 0;
        edges = 0;
        done_at = -1.0;
        while (done_at < 0.0 && $realtime - released_at < DONE_WAIT_NS) begin
            @(posedge clk);
            #0.5;
            edges++;
            signature = signature * 31 + {code, sample_a, sample_b, swap, fast, done};
            if (done === 1'b1) done_at = $realtime - 0.5;
        end

        check(done_at > 0.0, index, "done rises");
        if (done_at < 0.0) return;
        check(done_at - released_at <= DONE_LIMIT_NS, index,
              $sformatf("done %0.1f ns after the release at %0.2f ns past an edge",
                        done_at - released_at, release_phase));
        if (done_at - released_at > latest_done) latest_done = done_at - released_at;

        // Chosen code against the reference and the model peak
        final_code = code;
        expected = reference_code();
        check(code === expected[3:0], index,
              $sformatf("code %0d, reference %0d (detune %0.4f, offset %0.3f mV)",
                        code, expected, detune, offset * 1e3));
        peak = gain_table[0];
        foreach (gain_table[k]) if (gain_table[k] > peak) peak = gain_table[k];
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

    logic clk = 1'b0;
    always #5.0 clk = !clk;

    // Detector slope from the detector_step row: 11.26 mV per 0.5 dB at tt and
    // 8.03 mV at ss_hot, the least of the four corners, which ss_cold and
    // ff_cold also take. Ripple at the holds from the CI run, peak to peak.
    logic_lane #(.CORNER("tt"), .SEED(101), .CHIPS(CHIPS),
                 .SLOPE_V_PER_DB(22.52e-3), .RIPPLE_V(0.32e-3)) lane_tt (.clk(clk));
    logic_lane #(.CORNER("ss_hot"), .SEED(202), .CHIPS(CHIPS),
                 .SLOPE_V_PER_DB(16.06e-3), .RIPPLE_V(0.59e-3)) lane_ss_hot (.clk(clk));
    logic_lane #(.CORNER("ss_cold"), .SEED(303), .CHIPS(CHIPS),
                 .SLOPE_V_PER_DB(16.06e-3), .RIPPLE_V(0.97e-3)) lane_ss_cold (.clk(clk));
    logic_lane #(.CORNER("ff_cold"), .SEED(404), .CHIPS(CHIPS),
                 .SLOPE_V_PER_DB(16.06e-3), .RIPPLE_V(0.21e-3)) lane_ff_cold (.clk(clk));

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
