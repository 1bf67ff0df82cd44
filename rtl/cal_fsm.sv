// Tuning code search
`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [3:0] code,
    output logic       sample_a,
    output logic       sample_b,
    output logic       swap,
    output logic       fast,
    output logic       done
);

    typedef enum logic [1:0] {
        SETTLE          = 2'd0,
        SAMPLE          = 2'd1,
        COMPARE         = 2'd2,
        COMPARE_SWAPPED = 2'd3
    } phase_t;

    phase_t     phase;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic       running;
    logic       first_decision;
    logic       best_in_a;
    logic [3:0] best_code;

    logic       wins;
    logic       next_best_in_a;
    logic [3:0] next_best_code;

    // Judge the code under test at the end of compare swapped
    always_comb begin
        wins           = (code == 4'd0) || (first_decision && !dec);
        next_best_in_a = wins ? !best_in_a : best_in_a;
        next_best_code = wins ? code : best_code;
    end

    // Synchronise the reset release
    // rst_n clears both flops at once, but only the second one's output
    // releases the search, so every flop below leaves reset on one edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Both holds track the detector while reset is asserted
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase          <= SETTLE;
            running        <= 1'b0;
            first_decision <= 1'b0;
            best_in_a      <= 1'b0;
            best_code      <= 4'd0;
            code           <= 4'd0;
            sample_a       <= 1'b1;
            sample_b       <= 1'b1;
            swap           <= 1'b0;
            fast           <= 1'b0;
            done           <= 1'b0;
        end else if (!done) begin
            if (!running) begin
                // Start code 0 on hold A
                running  <= 1'b1;
                phase    <= SETTLE;
                code     <= 4'd0;
                fast     <= 1'b1;
                sample_a <= 1'b1;
                sample_b <= 1'b0;
                swap     <= 1'b0;
            end else begin
                case (phase)
                    SETTLE: begin
                        phase <= SAMPLE;
                        fast  <= 1'b0;
                    end

                    // Open the tracking hold, leave swap alone on this edge
                    SAMPLE: begin
                        phase    <= COMPARE;
                        sample_a <= 1'b0;
                        sample_b <= 1'b0;
                    end

                    // Take d1 and route (best, new)
                    COMPARE: begin
                        phase          <= COMPARE_SWAPPED;
                        first_decision <= dec;
                        swap           <= !swap;
                    end

                    // Take d2, then move on or finish
                    COMPARE_SWAPPED: begin
                        best_in_a <= next_best_in_a;
                        best_code <= next_best_code;
                        if (code == 4'd15) begin
                            code <= next_best_code;
                            swap <= 1'b0;
                            fast <= 1'b1;
                            done <= 1'b1;
                        end else begin
                            phase    <= SETTLE;
                            code     <= code + 4'd1;
                            fast     <= 1'b1;
                            sample_a <= !next_best_in_a;
                            sample_b <= next_best_in_a;
                            swap     <= next_best_in_a;
                        end
                    end

                    default: phase <= SETTLE;
                endcase
            end
        end else begin
            // Open the vtune switches one cycle after the best code is applied
            fast <= 1'b0;
        end
    end

endmodule
