// Reset test of the calibration logic
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int TRIALS       = 50;
    localparam int PHASES       = 25;
    localparam int HELD_CYCLES  = 3;
    localparam int WATCH_CYCLES = 75;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       dec   = 1'b0;

    `include "cal_fsm_harness.svh"

    always #5.0 clk = !clk;

    // Drive seeded comparator answers, unknown while reset is asserted
    integer seed = 29;

    always @(negedge clk) dec <= #1.0 (rst_n === 1'b1) ? 1'($random(seed)) : 1'bx;

    // Point of the clock period in ns after a rising edge: three within
    // 100 ps of each rising edge and 0.5 ns steps between them
    function automatic real phase_point(input int step);
        if (step < 3) return 0.02 + 0.03 * step;
        if (step >= PHASES - 3) return 9.92 + 0.03 * (step - PHASES + 3);
        return 0.5 * (step - 2);
    endfunction

    int samples  = 0;
    int unknowns = 0;
    int failures = 0;

    // Count every output bit that is x or z
    task automatic look(input string when);
        logic [8:0] outputs;
        int         count;

        outputs = {code, sample_a, sample_b, swap, fast, done};
        count   = 0;
        foreach (outputs[bit_index])
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
        samples++;
        if (count > 0) begin
            unknowns += count;
            $display("unknown outputs: %0d at %0.2f ns, %s", count, $realtime, when);
        end
    endtask

    initial begin
        real assert_phase, release_phase;
        int  run_cycles;

        // Assert reset from power-up, before the first rising edge
        #2.0;
        rst_n = 1'b0;
        #0.01;
        look("just after reset asserted at power-up");
        repeat (HELD_CYCLES) begin
            @(posedge clk);
            #0.01;
            look("reset held from power-up");
        end
        #5.0;
        rst_n = 1'b1;

        for (int trial = 0; trial < TRIALS; trial++) begin
            assert_phase  = phase_point((trial * 7) % PHASES);
            release_phase = phase_point(trial % PHASES);
            run_cycles    = (trial * 13) % 80;

            // Assert reset with the clock running, at any state of the search
            repeat (run_cycles) @(posedge clk);
            @(posedge clk);
            #(assert_phase);
            rst_n = 1'b0;
            #0.01;
            look($sformatf("trial %0d, just after reset asserted %0.2f ns past an edge", trial, assert_phase));
            repeat (HELD_CYCLES) begin
                @(posedge clk);
                #0.01;
                look($sformatf("trial %0d, reset held at an edge", trial));
                #5.0;
                look($sformatf("trial %0d, reset held between edges", trial));
            end

            // Release at another point of the period and watch the whole search
            @(posedge clk);
            #(release_phase);
            rst_n = 1'b1;
            #0.01;
            look($sformatf("trial %0d, just after release %0.2f ns past an edge", trial, release_phase));
            repeat (WATCH_CYCLES) begin
                @(posedge clk);
                #0.01;
                look($sformatf("trial %0d, after release at an edge", trial));
                #5.0;
                look($sformatf("trial %0d, after release between edges", trial));
            end
            if (done !== 1'b1) begin
                failures++;
                $display("FAIL trial %0d: done did not rise", trial);
            end
        end

        $display("reset: %0d trials, %0d samples, %0d unknown outputs, %0d failed", TRIALS, samples, unknowns,
                 failures);
        $finish;
    end

    // Stop a hung run without a summary
    initial begin
        #1ms;
        $display("timeout");
        $finish;
    end

endmodule
