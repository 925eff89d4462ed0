// ------------------------------------------------------------------------
// cowbird_channel.va
// Behavioural model of the ECG input channel
// ------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// ---------------------------------------------------------------- macros

// 0 to 1 as a control pin crosses its threshold
`define LOGIC_LEVEL(v, threshold, width) (0.5 * (1.0 + tanh(((v) - (threshold)) / (width))))

// ln(1 + exp(x)), written so that it cannot overflow
`define SOFTPLUS(x) (max((x), 0.0) + ln(1.0 + exp(-abs(x))))

// x inside [low, high], rounded off over knee at both ends
`define SOFT_LIMIT(x, low, high, knee) \
    ((x) - (knee) * `SOFTPLUS(((x) - (high)) / (knee)) + (knee) * `SOFTPLUS(((low) - (x)) / (knee)))

// ---------------------------------------------------------------- amplifier

// OTA and output stage. n1 holds the first stage (open-loop gain and the
// dominant pole), n2 the output pole, and out follows n2 about vref within
// the output swing. Both internal nodes are voltages on a 1 S scale. The
// amplifier takes its bias as a current from vdd through r_sense, and
// scales gm (GBW and the output pole) and the white noise with it.
module cowbird_amp(inp, inn, out, vref, off, ibias, vdd, vss);
    inout inp, inn, out, vref, off, ibias, vdd, vss;
    electrical inp, inn, out, vref, off, ibias, vdd, vss;
    electrical n1, n2, en;

    parameter real a0_db             = 78.0     from (0:inf);
    parameter real gbw_hz            = 1.9e6    from (0:inf);
    parameter real pole2_hz          = 9.0e4    from (0:inf);
    parameter real c_diff_pf         = 3.0      from [0:inf);
    parameter real c_cm_p_pf         = 0.3      from [0:inf);
    parameter real c_cm_n_pf         = 0.3      from [0:inf);
    parameter real cm_ratio_ppm      = 0.0;
    parameter real white_nv_rthz     = 40.0     from (0:inf);
    parameter real flicker_corner_hz = 70.0     from [0:inf);
    parameter real flicker_exponent  = 1.1      from (0:3);
    parameter real offset_uv         = 0.0;
    parameter real out_low_v         = 0.05;
    parameter real out_high_v        = 1.15;
    parameter real out_knee_v        = 0.02     from (0:inf);
    parameter real input_range_v     = 0.06     from (0:inf);
    parameter real ibias_ua          = 1.0      from (0:inf);
    parameter real r_sense           = 1.0e5    from (0:inf);
    parameter real r_out             = 1.0e3    from (0:inf);
    parameter real r_switch          = 1.0e3    from (0:inf);
    parameter real logic_threshold_v = 0.8;
    parameter real logic_width_v     = 0.05     from (0:inf);

    real a0, bias_ratio, tau1, tau2, vcm, vd, target, driven, white_psd, flicker_psd;

    analog begin
        a0 = pow(10.0, a0_db / 20.0);

        // bias
        I(vdd, ibias) <+ V(vdd, ibias) / r_sense;
        bias_ratio = max(V(vdd, ibias) / r_sense / (ibias_ua * 1e-6), 1e-3);

        // input capacitance
        I(inp, inn) <+ ddt(c_diff_pf * 1e-12 * V(inp, inn));
        I(inp, vss) <+ ddt(c_cm_p_pf * 1e-12 * V(inp, vss));
        I(inn, vss) <+ ddt(c_cm_n_pf * 1e-12 * V(inn, vss));

        // input-referred noise, a voltage on en
        white_psd   = pow(white_nv_rthz * 1e-9, 2) / bias_ratio;
        flicker_psd = pow(white_nv_rthz * 1e-9, 2) * pow(flicker_corner_hz, flicker_exponent);
        I(en) <+ V(en);
        I(en) <+ white_noise(white_psd, "white");
        I(en) <+ flicker_noise(flicker_psd, flicker_exponent, "flicker");

        // first stage, dominant pole
        vcm  = 0.5 * (V(inp, vss) + V(inn, vss)) - V(vref, vss);
        vd   = V(inp, inn) + cm_ratio_ppm * 1e-6 * vcm + offset_uv * 1e-6 + V(en);
        tau1 = a0 / (`M_TWO_PI * gbw_hz * bias_ratio);
        I(n1) <+ V(n1) - a0 * input_range_v * tanh(vd / input_range_v);
        I(n1) <+ ddt(tau1 * V(n1));

        // output pole
        tau2 = 1.0 / (`M_TWO_PI * pole2_hz * bias_ratio);
        I(n2) <+ V(n2) - V(n1);
        I(n2) <+ ddt(tau2 * V(n2));

        // output swing, and the driver off with out held on vref
        target = `SOFT_LIMIT(V(vref) + V(n2), out_low_v, out_high_v, out_knee_v);
        driven = 1.0 - `LOGIC_LEVEL(V(off), logic_threshold_v, logic_width_v);
        I(out, vss)  <+ driven * (V(out, vss) - target) / r_out;
        I(out, vref) <+ (1.0 - driven) * V(out, vref) / r_switch;
    end
endmodule

// ---------------------------------------------------------------- gate element

// Everything that holds one amplifier input. The pseudo-resistor and the
// hold element run from the gate to its outer terminal (vref for gp, out
// for gn), and a shunt to vref takes the rest of the gate's DC conductance.
// The gate network's conductance can rise with frequency, because its long
// devices have capacitance along their channels. Up to two series R-C
// branches to vref follow that rise, and a branch with no capacitance
// carries no current. Every path on a gate sits within millivolts of
// vref, so every resistor here carries 4kT/R and .noise counts 4kT Re(Y)
// of the whole network. The four control pins select the rows of the
// state table.
module cowbird_gate(gate, outer, vref, restore_gp, restore_gn, settle_gp, settle_gn);
    inout gate, outer, vref, restore_gp, restore_gn, settle_gp, settle_gn;
    electrical gate, outer, vref, restore_gp, restore_gn, settle_gp, settle_gn;
    electrical slow, fast;

    parameter real r_pseudo_gohm        = 1000.0   from (0:inf);
    parameter real g_shunt_ps           = 0.0      from [0:inf);
    parameter real r_slow_branch_gohm   = 1000.0   from (0:inf);
    parameter real c_slow_branch_ff     = 0.0      from [0:inf);
    parameter real r_fast_branch_gohm   = 1000.0   from (0:inf);
    parameter real c_fast_branch_ff     = 0.0      from [0:inf);
    parameter real i_leak_fa            = 0.0;
    parameter real r_input_settle_gohm  = 25.0     from (0:inf);
    parameter real r_output_settle_gohm = 2000.0   from (0:inf);
    parameter real r_switch             = 1.0e4    from (0:inf);
    parameter real logic_threshold_v    = 0.8;
    parameter real logic_width_v        = 0.05     from (0:inf);

    real rgp, rgn, sgp, sgn, restore, input_settle, output_settle, kt4;
    real g_pseudo, g_slow, g_fast, g_restore, g_input_settle, g_output_settle;

    analog begin
        rgp = `LOGIC_LEVEL(V(restore_gp), logic_threshold_v, logic_width_v);
        rgn = `LOGIC_LEVEL(V(restore_gn), logic_threshold_v, logic_width_v);
        sgp = `LOGIC_LEVEL(V(settle_gp),  logic_threshold_v, logic_width_v);
        sgn = `LOGIC_LEVEL(V(settle_gn),  logic_threshold_v, logic_width_v);

        // state table rows
        restore       = rgp * rgn * (1.0 - sgp) * (1.0 - sgn);
        input_settle  = (1.0 - rgp) * rgn * sgp * (1.0 - sgn);
        output_settle = (1.0 - rgp) * (1.0 - rgn) * (1.0 - sgp) * sgn;

        kt4             = 4.0 * `P_K * $temperature;
        g_pseudo        = 1.0 / (r_pseudo_gohm * 1e9);
        g_slow          = 1.0 / (r_slow_branch_gohm * 1e9);
        g_fast          = 1.0 / (r_fast_branch_gohm * 1e9);
        g_restore       = restore / r_switch;
        g_input_settle  = input_settle / (r_input_settle_gohm * 1e9);
        g_output_settle = output_settle / (r_output_settle_gohm * 1e9);

        // normal state paths, present in every state
        I(gate, outer) <+ g_pseudo * V(gate, outer);
        I(gate, outer) <+ white_noise(kt4 * g_pseudo, "pseudo");
        I(gate, vref)  <+ g_shunt_ps * 1e-12 * V(gate, vref);
        I(gate, vref)  <+ white_noise(kt4 * g_shunt_ps * 1e-12, "shunt");
        I(gate, vref)  <+ i_leak_fa * 1e-15;

        // branches along the long channels
        I(gate, slow)  <+ g_slow * V(gate, slow);
        I(gate, slow)  <+ white_noise(kt4 * g_slow, "slow branch");
        I(slow, vref)  <+ ddt(c_slow_branch_ff * 1e-15 * V(slow, vref));
        I(gate, fast)  <+ g_fast * V(gate, fast);
        I(gate, fast)  <+ white_noise(kt4 * g_fast, "fast branch");
        I(fast, vref)  <+ ddt(c_fast_branch_ff * 1e-15 * V(fast, vref));

        // restore and settle paths
        I(gate, vref)  <+ g_restore * V(gate, vref);
        I(gate, vref)  <+ white_noise(kt4 * g_restore, "restore");
        I(gate, vref)  <+ g_input_settle * V(gate, vref);
        I(gate, vref)  <+ white_noise(kt4 * g_input_settle, "input settle");
        I(gate, outer) <+ g_output_settle * V(gate, outer);
        I(gate, outer) <+ white_noise(kt4 * g_output_settle, "output settle");
    end
endmodule

// ---------------------------------------------------------------- bias

// Bias current against the trim code. Each code step removes one unit from
// the resistor, so the current is ibias16_ua / (1 - slope (code - 16)).
module cowbird_ibias(vdd, vss, code0, code1, code2, code3, code4, ibias);
    inout vdd, vss, code0, code1, code2, code3, code4, ibias;
    electrical vdd, vss, code0, code1, code2, code3, code4, ibias;

    parameter real ibias16_ua              = 1.0    from (0:inf);
    parameter real trim_slope_pct_per_code = 1.5    from (-6.25:6.25);
    parameter real logic_threshold_v       = 0.8;
    parameter real logic_width_v           = 0.05   from (0:inf);

    real code;

    analog begin
        code = `LOGIC_LEVEL(V(code0), logic_threshold_v, logic_width_v)
             + 2.0  * `LOGIC_LEVEL(V(code1), logic_threshold_v, logic_width_v)
             + 4.0  * `LOGIC_LEVEL(V(code2), logic_threshold_v, logic_width_v)
             + 8.0  * `LOGIC_LEVEL(V(code3), logic_threshold_v, logic_width_v)
             + 16.0 * `LOGIC_LEVEL(V(code4), logic_threshold_v, logic_width_v);
        I(ibias, vss) <+ ibias16_ua * 1e-6 / (1.0 - trim_slope_pct_per_code / 100.0 * (code - 16.0));
    end
endmodule
