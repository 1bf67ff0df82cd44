// The calibration logic under test, its outputs and two checks on them,
// shared by the logic bench, the reset test and the search testbench of
// make test. The module that includes it declares clk, rst_n and dec.

logic [3:0] code;
logic       sample_a, sample_b, swap, fast, done;

cal_fsm dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .dec      (dec),
    .code     (code),
    .sample_a (sample_a),
    .sample_b (sample_b),
    .swap     (swap),
    .fast     (fast),
    .done     (done)
);

// Reduce by XOR because this Icarus gets $isunknown wrong on a concatenation
function automatic bit outputs_known();
    return (^{code, sample_a, sample_b, swap, fast, done}) !== 1'bx;
endfunction

function automatic bit outputs_in_reset();
    return code == 4'd0 && sample_a && sample_b && !swap && !fast && !done;
endfunction
