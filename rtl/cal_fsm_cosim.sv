// Tuning code search for d_cosim
`timescale 1ns / 1ps

// One input and one output vector keep the port order fixed for d_cosim,
// which puts the first node of each bracket list on the most significant bit.
module cal_fsm_cosim (
    input  logic [2:0] digital_in,
    output logic [8:0] digital_out
);

    cal_fsm search (
        .clk      (digital_in[2]),
        .rst_n    (digital_in[1]),
        .dec      (digital_in[0]),
        .code     (digital_out[8:5]),
        .sample_a (digital_out[4]),
        .sample_b (digital_out[3]),
        .swap     (digital_out[2]),
        .fast     (digital_out[1]),
        .done     (digital_out[0])
    );

endmodule
