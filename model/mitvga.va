// mitvga behavioural model, stage for stage with the transistor IP
//
// The input stage's gain drives o1, and M1 feeds o1 back to x through its AC-coupled gate,
// which sets Rin. The gain stage's gm follows the DAC's current as a power law and drives the
// admittance at o2, and the followers copy o2 to out and, in test mode, out to tout. Every
// parameter is fitted from block simulations at one corner by model/fit.py, and internal
// nodes carry signal only, without DC.

`include "constants.vams"
`include "disciplines.vams"

module mitvga(rfin, out, tout, code0, code1, code2, code3, code4, test_en, iref, vdd, vss);
    inout rfin, out, tout, code0, code1, code2, code3, code4, test_en, iref, vdd, vss;
    electrical rfin, out, tout, code0, code1, code2, code3, code4, test_en, iref, vdd, vss;
    electrical x, o1, g1, g5, d5, b1, g7, g8, n8, o2, o2_rc, gate_out, d_out, tap, gate_test, d_test;

    // pad and input stage
    parameter real c_pad = 0.56e-12 from [0:inf);
    parameter real c_in = 72e-12 from (0:inf);
    parameter real c_x = 1e-12 from [0:inf);
    parameter real g_1 = 5e-3 from (0:inf);
    parameter real a_1 = 5.2 from (0:inf);
    parameter real tau_o1 = 0.2e-9 from (0:inf);
    parameter real tau_fb = 50e-9 from (0:inf);
    parameter real v_lim_1 = 2 from (0:inf);
    parameter real e_1 = 0 from (-1:1);
    parameter real knee_1 = 1 from [0.5:5];

    // inter-stage follower
    parameter real g_5 = 15e-3 from (0:inf);
    parameter real tau_5 = 0.1e-9 from (0:inf);
    parameter real a_5 = 0.9 from (0:inf);
    parameter real tau_g5 = 0.5e-6 from (0:inf);
    parameter real c_b1 = 0.5e-12 from [0:inf);
    parameter real v_lim_5 = 0.5 from (0:inf);
    parameter real e_5 = 0 from (-1:1);
    parameter real knee_5 = 1 from [0.5:5];

    // DAC and gain stage
    parameter real i_unit = 2.25e-6 from (0:inf);
    parameter real pedestal = 9.2 from [0:inf);
    parameter real mirror = 4 from (0:inf);
    parameter real i_ref = 230e-6 from (0:inf);
    parameter real gm_ref = 7e-3 from (0:inf);
    parameter real alpha = 0.9 from (0:2);
    parameter real share = 0.4 from [0:1];
    parameter real tau_8 = 0.1e-9 from (0:inf);
    parameter real c_gin = 40e-15 from [0:inf);
    parameter real c_7 = 4e-12 from (0:inf);
    parameter real c_g7 = 0.5e-12 from [0:inf);
    parameter real g_r7 = 50e-6 from (0:inf);
    parameter real c_m = 50e-15 from [0:inf);
    parameter real c_8 = 4e-12 from (0:inf);
    parameter real c_g8 = 0.5e-12 from [0:inf);
    parameter real g_r8 = 50e-6 from (0:inf);
    parameter real g_o2 = 0 from [0:inf);
    parameter real g_o2_per_amp = 0.7 from [0:inf);
    parameter real c_o2 = 0.3e-12 from [0:inf);
    parameter real r_s = 330 from (0:inf);
    parameter real c_s = 0.85e-12 from (0:inf);
    parameter real k_lim = 5 from (0:inf);
    parameter real e_gv = 0 from (-1:1);
    parameter real knee_gv = 1 from [0.5:5];

    // output buffer and test path
    parameter real tau_cc = 0.1e-6 from (0:inf);
    parameter real a_ob = 0.95 from (0:inf);
    parameter real g_fn = 6.7e-3 from (0:inf);
    parameter real tau_fn = 50e-12 from (0:inf);
    parameter real c_out = 0.2e-12 from [0:inf);
    parameter real v_out = 0.7 from [0:inf);
    parameter real v_lim_out = 0.7 from (0:inf);
    parameter real e_out = 0 from (-1:1);
    parameter real knee_out = 1 from [0.5:5];
    parameter real r_tap = 100 from (0:inf);
    parameter real c_tap = 0.3e-12 from (0:inf);
    parameter real tau_ct = 0.3e-6 from (0:inf);
    parameter real a_t = 0.95 from (0:inf);
    parameter real g_ft = 0.12 from (0:inf);
    parameter real tau_ft = 0.1e-9 from (0:inf);
    parameter real c_tout = 2e-12 from [0:inf);
    parameter real g_keep = 1e-6 from (0:inf);
    parameter real v_tout = 0.85 from [0:inf);

    // noise currents (A^2/Hz)
    parameter real noise_in = 0 from [0:inf);
    parameter real noise_o2 = 0 from [0:inf);
    parameter real noise_o2_per_gm = 0 from [0:inf);
    parameter real noise_out = 0 from [0:inf);

    // reference, supply and logic inputs
    parameter real i_ref_fit = 10e-6 from (0:inf);
    parameter real r_iref = 80e3 from (0:inf);
    parameter real i_dd = 3e-3 from [0:inf);
    parameter real i_dd_test = 12.7e-3 from [0:inf);
    parameter real v_edge = 0.03 from (0:inf);
    parameter real c_logic = 5e-15 from [0:inf);

    // Signal-only state nodes are normalised to this conductance.
    localparam real g_state = 1e-3;
    // Keeps rfin, the logic inputs and the idle tap defined at DC when nothing else does.
    localparam real g_leak = 1e-12;

    real scale, unit_count, enable, current, gm, tau8;

    // y = u (1 + e r / (1 + r)) / (1 + r^m)^(1 / 2m), r = (u / L)^2: clips at L with a knee
    // of sharpness m, and changes the gain by about e below the knee (expansion if positive).
    // r has a floor so that r^(m - 1) stays finite at zero signal, where m is under 1.
    analog function real limit;
        input value, level, expansion, knee;
        real value, level, expansion, knee, ratio;
        begin
            ratio = (value / level) * (value / level) + 1e-20;
            limit = value * (1 + expansion * ratio / (1 + ratio)) / pow(1 + pow(ratio, knee), 0.5 / knee);
        end
    endfunction

    analog function real bit;
        input level, supply, width;
        real level, supply, width;
        begin
            bit = 0.5 * (1 + tanh((level - 0.5 * supply) / width));
        end
    endfunction

    analog begin
        // reference and code
        I(iref, vss) <+ V(iref, vss) / r_iref;
        scale = V(iref, vss) / (r_iref * i_ref_fit);
        unit_count = pedestal + bit(V(code0, vss), V(vdd, vss), v_edge)
            + 2 * bit(V(code1, vss), V(vdd, vss), v_edge)
            + 4 * bit(V(code2, vss), V(vdd, vss), v_edge)
            + 8 * bit(V(code3, vss), V(vdd, vss), v_edge)
            + 16 * bit(V(code4, vss), V(vdd, vss), v_edge);
        enable = bit(V(test_en, vss), V(vdd, vss), v_edge);
        current = mirror * i_unit * unit_count * max(scale, 1e-3);
        gm = gm_ref * pow(current / i_ref, alpha);
        tau8 = tau_8 * i_ref / current;

        I(code0, vss) <+ g_leak * V(code0, vss) + c_logic * ddt(V(code0, vss));
        I(code1, vss) <+ g_leak * V(code1, vss) + c_logic * ddt(V(code1, vss));
        I(code2, vss) <+ g_leak * V(code2, vss) + c_logic * ddt(V(code2, vss));
        I(code3, vss) <+ g_leak * V(code3, vss) + c_logic * ddt(V(code3, vss));
        I(code4, vss) <+ g_leak * V(code4, vss) + c_logic * ddt(V(code4, vss));
        I(test_en, vss) <+ g_leak * V(test_en, vss) + c_logic * ddt(V(test_en, vss));
        I(vdd, vss) <+ (i_dd + enable * i_dd_test) * scale + current;

        // pad, Cin and x
        I(rfin, vss) <+ c_pad * ddt(V(rfin, vss)) + g_leak * V(rfin, vss);
        I(rfin, vss) <+ white_noise(noise_in, "input");
        I(rfin, x) <+ c_in * ddt(V(rfin, x));
        I(x, vss) <+ c_x * ddt(V(x, vss)) + g_1 * (V(x, vss) - V(g1, vss));

        // input stage, x to o1, and M1's AC-coupled gate from o1
        I(o1, vss) <+ g_state * (V(o1, vss) + tau_o1 * ddt(V(o1, vss)));
        I(o1, vss) <+ g_state * limit(a_1 * V(x, vss), v_lim_1, e_1, knee_1);
        I(g1, vss) <+ g_state * (V(g1, vss) + tau_fb * ddt(V(g1, vss) - V(o1, vss)));

        // inter-stage follower, o1 to b1
        I(g5, vss) <+ g_state * (V(g5, vss) + tau_g5 * ddt(V(g5, vss) - V(o1, vss)));
        I(d5, vss) <+ g_state * (V(d5, vss) + tau_5 * ddt(V(d5, vss))
            - limit(a_5 * V(g5, vss), v_lim_5, e_5, knee_5) + V(b1, vss));
        I(b1, vss) <+ -g_5 * V(d5, vss) + c_b1 * ddt(V(b1, vss));

        // gain stage gates, each AC coupled from b1; M7's is fed back from o2 through R7
        I(b1, vss) <+ c_gin * ddt(V(b1, vss));
        I(b1, g7) <+ c_7 * ddt(V(b1, g7));
        I(g7, vss) <+ c_g7 * ddt(V(g7, vss));
        I(o2, g7) <+ g_r7 * V(o2, g7) + c_m * ddt(V(o2, g7));
        I(b1, g8) <+ c_8 * ddt(V(b1, g8));
        I(g8, vss) <+ g_r8 * V(g8, vss) + c_g8 * ddt(V(g8, vss));

        // M8's current reaches o2 through the pole at its cascode's source
        I(n8, vss) <+ g_state * (V(n8, vss) + tau8 * ddt(V(n8, vss)) - V(g8, vss));

        // gain stage output and its load network
        I(o2, vss) <+ limit(gm * (share * V(g7, vss) + (1 - share) * V(n8, vss)), k_lim * current, e_gv, knee_gv);
        I(o2, vss) <+ (g_o2 + g_o2_per_amp * current) * V(o2, vss) + c_o2 * ddt(V(o2, vss));
        I(o2, vss) <+ white_noise(noise_o2 + noise_o2_per_gm * gm, "stage");
        I(o2, o2_rc) <+ V(o2, o2_rc) / r_s;
        I(o2_rc, vss) <+ c_s * ddt(V(o2_rc, vss));

        // output follower, AC coupled from o2
        I(gate_out, vss) <+ g_state * (V(gate_out, vss) + tau_cc * ddt(V(gate_out, vss) - V(o2, vss)));
        I(d_out, vss) <+ g_state * (V(d_out, vss) + tau_fn * ddt(V(d_out, vss))
            - v_out - limit(a_ob * V(gate_out, vss), v_lim_out, e_out, knee_out) + V(out, vss));
        I(out, vss) <+ -g_fn * V(d_out, vss) + c_out * ddt(V(out, vss));
        I(out, vss) <+ white_noise(noise_out, "output");

        // test path: the tap on out, and the test follower into tout, on only in test mode
        I(out, tap) <+ (enable / r_tap + g_leak) * V(out, tap);
        I(tap, vss) <+ c_tap * ddt(V(tap, vss));
        I(gate_test, vss) <+ g_state * (V(gate_test, vss) + tau_ct * ddt(V(gate_test, vss) - V(out, vss)));
        I(d_test, vss) <+ g_state * (V(d_test, vss) + tau_ft * ddt(V(d_test, vss))
            - v_tout - a_t * V(gate_test, vss) + V(tout, vss));
        I(tout, vss) <+ -enable * g_ft * V(d_test, vss) + (1 - enable) * g_keep * V(tout, vss)
            + c_tout * ddt(V(tout, vss));
    end
endmodule
