// listune real-number model

`timescale 1ns / 1ps

module listune_model #(parameter string CORNER = "tt") (
    input  logic [3:0] code,
    input  real        detune,
    output real        gain_db,
    output real        s11_db,
    output real        iip3_dbm
);

`include "listune_passives.svh"

localparam real PI = 3.141592653589793;
localparam real OMEGA = 2.0 * PI * 2.44e9;

// Corner parameters
real gm;          // M1 drain transconductance, S
real gm_delay;    // its delay, s
real g_gs;        // M1 gate-source admittance, S and F
real c_gs;
real g_shunt;     // gate node to ground: tune_gm sense path, bias, wiring
real c_shunt;
real alpha;       // cascode current transfer
real c_drain;     // whole drain tank capacitance, F
real beta_0, beta_7, beta_8, beta_15;
real v_ip3_gate;  // peak gate-source amplitude of one tone at the intercept, V
logic ready = 1'b0;

// Complex arithmetic on real pairs
task automatic c_mul(input real ar, input real ai, input real br, input real bi,
                     output real rr, output real ri);
    rr = ar * br - ai * bi;
    ri = ar * bi + ai * br;
endtask

task automatic c_div(input real ar, input real ai, input real br, input real bi,
                     output real rr, output real ri);
    real d;
    d = br * br + bi * bi;
    rr = (ar * br + ai * bi) / d;
    ri = (ai * br - ar * bi) / d;
endtask

function automatic real db20(input real re, input real im);
    return 20.0 * $log10($sqrt(re * re + im * im));
endfunction

// Load the corner set, then the bench's fit
// The sets are typed from model bench runs with the cores extracted. The bench
// fits them again at every run and passes its own values as plusargs.
// The corner is compared at run time, because Icarus folds a comparison of
// strings of unequal length into an assertion failure.
initial begin
    string corner;
    corner = CORNER;
    if (corner == "tt") begin
        gm = 0.05353; gm_delay = 1.325e-11; g_gs = 0.000649; c_gs = 6.523e-13;
        g_shunt = 0.0009805; c_shunt = 4.437e-13; alpha = 0.9799; c_drain = 7.036e-13;
        beta_0 = 0.1527; beta_7 = 0.06282; beta_8 = 0.04558; beta_15 = -0.002462;
        v_ip3_gate = 0.5837;
    end else if (corner == "ss_hot") begin
        gm = 0.04539; gm_delay = 1.335e-11; g_gs = 0.0008728; c_gs = 6.204e-13;
        g_shunt = 0.001163; c_shunt = 4.507e-13; alpha = 0.9646; c_drain = 8.142e-13;
        beta_0 = 0.1477; beta_7 = 0.06882; beta_8 = 0.0503; beta_15 = -0.001331;
        v_ip3_gate = 0.7191;
    end else if (corner == "ss_cold") begin
        gm = 0.05341; gm_delay = 1.27e-11; g_gs = 0.0007885; c_gs = 6.493e-13;
        g_shunt = 0.001125; c_shunt = 4.618e-13; alpha = 0.9664; c_drain = 7.999e-13;
        beta_0 = 0.1548; beta_7 = 0.06553; beta_8 = 0.04505; beta_15 = -0.01204;
        v_ip3_gate = 0.522;
    end else if (corner == "ff_cold") begin
        gm = 0.0618; gm_delay = 1.311e-11; g_gs = 0.0004029; c_gs = 6.848e-13;
        g_shunt = 0.0008599; c_shunt = 4.323e-13; alpha = 1.012; c_drain = 5.745e-13;
        beta_0 = 0.1504; beta_7 = 0.05987; beta_8 = 0.04327; beta_15 = -0.0004232;
        v_ip3_gate = 0.4835;
    end else begin
        $fatal(1, "listune_model: no parameter set for corner '%s'", CORNER);
    end

    void'($value$plusargs("listune_gm=%f", gm));
    void'($value$plusargs("listune_gm_delay=%f", gm_delay));
    void'($value$plusargs("listune_g_gs=%f", g_gs));
    void'($value$plusargs("listune_c_gs=%f", c_gs));
    void'($value$plusargs("listune_g_shunt=%f", g_shunt));
    void'($value$plusargs("listune_c_shunt=%f", c_shunt));
    void'($value$plusargs("listune_alpha=%f", alpha));
    void'($value$plusargs("listune_c_drain=%f", c_drain));
    void'($value$plusargs("listune_beta_0=%f", beta_0));
    void'($value$plusargs("listune_beta_7=%f", beta_7));
    void'($value$plusargs("listune_beta_8=%f", beta_8));
    void'($value$plusargs("listune_beta_15=%f", beta_15));
    void'($value$plusargs("listune_v_ip3_gate=%f", v_ip3_gate));
    ready = 1'b1;
end

// Evaluate at 2.44 GHz
// Outputs keep their last value while a code bit is unknown, as during reset.
always @(code or detune or ready) begin
    real steps, beta, scale, c_block, c_gate, c_sense;
    real m, zls_r, zls_i, gm_r, gm_i, ym_r, ym_i, d_r, d_i;
    real y_r, y_i, zs_r, zs_i, zb_r, zb_i, zg_r, zg_i, zl_r, zl_i;
    real vp_r, vp_i, zin_r, zin_i, vr_r, vr_i, i2_r, i2_i, ic_r, ic_i;
    real vg_r, vg_i, vgs_r, vgs_i, id_r, id_i, yt_r, yt_i, tap_r, tap_i;
    real yd_r, yd_i, vo_r, vo_i, t_r, t_i, u_r, u_i, emf_ip3;

    if (ready && !$isunknown(code)) begin
        // Take beta from the DAC's signed steps
        steps = code[3] ? code[2:0] : 7 - code[2:0];
        beta = code[3] ? beta_8 + (beta_15 - beta_8) * steps / 7.0
                       : beta_7 + (beta_0 - beta_7) * steps / 7.0;

        // Scale the loop's capacitances to shift its resonance by detune
        scale = 1.0 / ((1.0 + detune) * (1.0 + detune));
        c_block = C_BLOCK * scale;
        c_gate = c_gs * scale;
        c_sense = c_shunt * scale;

        // Degenerated gate: v_g = v_gs * (1 + Y_m * Z_Ls)
        m = K_COUPLING * $sqrt(L_PRIMARY * L_SECONDARY);
        zls_r = OMEGA * L_DEGENERATION / Q_COIL;
        zls_i = OMEGA * L_DEGENERATION;
        gm_r = gm * $cos(OMEGA * gm_delay);
        gm_i = -gm * $sin(OMEGA * gm_delay);
        ym_r = gm_r + g_gs;
        ym_i = gm_i + OMEGA * c_gate;
        c_mul(ym_r, ym_i, zls_r, zls_i, d_r, d_i);
        d_r = d_r + 1.0;

        // Admittance of the gate node
        c_div(g_gs, OMEGA * c_gate, d_r, d_i, y_r, y_i);
        y_r = y_r + g_shunt;
        y_i = y_i + OMEGA * c_sense;
        c_div(1.0, 0.0, y_r, y_i, zs_r, zs_i);

        // DC block, then the winding capacitance at gate_in
        zb_r = zs_r;
        zb_i = zs_i - 1.0 / (OMEGA * c_block);
        c_div(1.0, 0.0, zb_r, zb_i, y_r, y_i);
        y_i = y_i + OMEGA * C_WINDING;
        c_div(1.0, 0.0, y_r, y_i, zg_r, zg_i);

        // Secondary loop with L_eff = L2 + beta * M
        zl_r = OMEGA * L_SECONDARY / Q_COIL + zg_r;
        zl_i = OMEGA * (L_SECONDARY + beta * m) + zg_i;

        // rfin: loop, pad and the winding capacitance to the primary's hot end
        vp_r = beta * OMEGA * L_PRIMARY / Q_COIL;
        vp_i = beta * OMEGA * L_PRIMARY + OMEGA * m;
        c_mul(0.0, -OMEGA * C_WINDING, vp_r, vp_i, t_r, t_i);
        t_r = t_r + 1.0;
        c_div(t_r, t_i, zl_r, zl_i, y_r, y_i);
        y_i = y_i + OMEGA * (C_PAD + C_WINDING);
        c_div(1.0, 0.0, y_r, y_i, zin_r, zin_i);

        // Loop current and gate voltage for a unit source EMF
        c_div(zin_r, zin_i, zin_r + R_PORT, zin_i, vr_r, vr_i);
        c_div(vr_r, vr_i, zl_r, zl_i, i2_r, i2_i);
        c_mul(i2_r, i2_i, zg_r, zg_i, t_r, t_i);
        c_div(t_r, t_i, zb_r, zb_i, ic_r, ic_i);
        c_mul(ic_r, ic_i, zs_r, zs_i, vg_r, vg_i);
        c_div(vg_r, vg_i, d_r, d_i, vgs_r, vgs_i);

        // Drain current into the tank and the tap
        c_mul(gm_r, gm_i, vgs_r, vgs_i, id_r, id_i);
        c_div(1.0, 0.0, R_PORT, -1.0 / (OMEGA * C_TAP), yt_r, yt_i);
        tap_r = R_PORT * yt_r;
        tap_i = R_PORT * yt_i;
        c_div(1.0, 0.0, OMEGA * L_LOAD / Q_COIL, OMEGA * L_LOAD, yd_r, yd_i);
        yd_r = yd_r + yt_r;
        yd_i = yd_i + yt_i + OMEGA * c_drain;
        c_mul(-alpha * id_r, -alpha * id_i, tap_r, tap_i, t_r, t_i);
        c_div(t_r, t_i, yd_r, yd_i, vo_r, vo_i);

        // S-parameters and the intercept referred to the source
        gain_db = db20(2.0 * vo_r, 2.0 * vo_i);
        c_div(zin_r - R_PORT, zin_i, zin_r + R_PORT, zin_i, u_r, u_i);
        s11_db = db20(u_r, u_i);
        emf_ip3 = v_ip3_gate / $sqrt(vgs_r * vgs_r + vgs_i * vgs_i);
        iip3_dbm = 10.0 * $log10(emf_ip3 * emf_ip3 / (8.0 * R_PORT) / 1e-3);
    end
end

endmodule
