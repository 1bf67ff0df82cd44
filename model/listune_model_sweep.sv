// listune model sweep over the codes

`timescale 1ns / 1ps

// Icarus binds a string parameter only to a literal, so the corner comes in as a macro
`ifndef CORNER
`define CORNER "tt"
`endif

module listune_model_sweep;

logic [3:0] code;
real detune = 0.0;
real gain_db, s11_db, iip3_dbm;

listune_model #(.CORNER(`CORNER)) model (
    .code(code), .detune(detune), .gain_db(gain_db), .s11_db(s11_db), .iip3_dbm(iip3_dbm));

// Print the parameters in use, then every code
initial begin
    void'($value$plusargs("detune=%f", detune));
    #1;
    $display("parameter gm %.9g", model.gm);
    $display("parameter gm_delay %.9g", model.gm_delay);
    $display("parameter g_gs %.9g", model.g_gs);
    $display("parameter c_gs %.9g", model.c_gs);
    $display("parameter g_shunt %.9g", model.g_shunt);
    $display("parameter c_shunt %.9g", model.c_shunt);
    $display("parameter alpha %.9g", model.alpha);
    $display("parameter c_drain %.9g", model.c_drain);
    $display("parameter beta_0 %.9g", model.beta_0);
    $display("parameter beta_7 %.9g", model.beta_7);
    $display("parameter beta_8 %.9g", model.beta_8);
    $display("parameter beta_15 %.9g", model.beta_15);
    $display("parameter v_ip3_gate %.9g", model.v_ip3_gate);
    for (int k = 0; k < 16; k++) begin
        code = k[3:0];
        #1;
        $display("code %0d gain_db %.6f s11_db %.6f iip3_dbm %.6f", k, gain_db, s11_db, iip3_dbm);
    end
    $finish;
end

endmodule
