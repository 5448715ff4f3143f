// frost_warden behavioural model

`include "constants.vams"
`include "disciplines.vams"

module frost_warden(vstor, vdd, vss, vref, ibias, uv, uvd);
    inout vstor, vdd, vss, vref, ibias, uv, uvd;
    electrical vstor, vdd, vss, vref, ibias, uv, uvd;
    electrical tap, hyst, lag, pre, hold, dg, latch;

    // divider, unit counts and one unit in ohm
    parameter integer n_top = 36 from [1:inf);
    parameter integer n_mid = 17 from [1:inf);
    parameter integer n_bottom = 1 from [1:inf);
    parameter real r_unit = 833e3 from (0:inf);
    // hysteresis switch MH, on-resistance in ohm and gate threshold in V
    parameter real r_switch = 20e3 from (0:inf);
    parameter real v_switch = 0.35 from (0:inf);
    // tap node capacitance in F, core inputs and divider together
    parameter real c_tap = 1e-12 from [0:inf);

    // preamplifier offset (tap minus ref at the trip) in V, its pole in Hz
    parameter real v_offset = 0.0;
    parameter real f_pole = 6e3 from (0:inf);
    // Gm in S, current limit in A, output resistance in ohm
    parameter real gm = 0.27e-6 from (0:inf);
    parameter real i_max = 15e-9 from (0:inf);
    parameter real r_out = 474e6 from (0:inf);
    // preamplifier output at the gain-stage threshold, in V above vss
    parameter real v_threshold = 0.285 from (0:inf);

    // output stage, switching width referred to pre in V, drive resistance in ohm
    parameter real v_edge = 2e-3 from (0:inf);
    parameter real r_drive = 100e3 from (0:inf);

    // bias input, nominal current in A, vdd minus ibias at that current in V, weak-inversion slope
    parameter real i_bias = 5e-9 from (0:inf);
    parameter real v_bias = 0.25 from (0:inf);
    parameter real n_bias = 1.4 from [1:inf);

    // VDD current in A with VSTOR well above and well below the trip, at the nominal bias
    parameter real i_supply_high = 31e-9 from [0:inf);
    parameter real i_supply_low = 78e-9 from [0:inf);

    // power-up hold, time from VDD at half its level to the release of uv in s
    parameter real t_hold = 300e-6 from (0:inf);

    // deglitch integrator, capacitance from vdd in F, charge and sink currents in A, trigger levels in V above vss
    parameter real c_deglitch = 1e-12 from (0:inf);
    parameter real i_charge = 1.5e-9 from (0:inf);
    parameter real i_sink = 1.5e-9 from (0:inf);
    parameter real v_rise = 0.3 from (0:inf);
    parameter real v_fall = 0.2 from (0:inf);

    // rail clamp of pre, hold timer and pole node
    localparam real g_clamp = 1e-6;
    localparam real v_soft = 10e-3;
    localparam real c_hold = 1e-12;
    localparam real g_leak = 1e-12;
    localparam real r_lag = 1e6;
    localparam real g_preset = 1e-6;
    localparam real c_latch = 1e-12;

    real drive, bias_ratio, i_bias_pin, i_pre, v_pre;
    real switch_on, comparator_high, hold_on, clamp_high, clamp_low, hold_over;
    real uv_high, latch_state, trigger, latch_target, deglitched_high;

    analog begin
        // divider with MH across the bottom units
        switch_on = 0.5 * (1 + tanh((V(uv, vss) - v_switch) / v_soft));
        I(vstor, tap) <+ V(vstor, tap) / (n_top * r_unit);
        I(tap, hyst) <+ V(tap, hyst) / (n_mid * r_unit);
        I(hyst, vss) <+ V(hyst, vss) / (n_bottom * r_unit) + switch_on * V(hyst, vss) / r_switch;
        I(tap, vss) <+ c_tap * ddt(V(tap, vss));

        // bias diode on ibias, which scales the preamplifier and the supply current
        i_bias_pin = i_bias * limexp((V(vdd, ibias) - v_bias) / (n_bias * $vt)) * (1 - limexp(-V(vdd, ibias) / $vt));
        I(vdd, ibias) <+ i_bias_pin;
        bias_ratio = i_bias_pin / i_bias;

        // input drive with its offset through one pole, positive below the trip
        drive = V(vref, vss) + v_offset - V(tap, vss);
        I(lag, vss) <+ (V(lag, vss) - drive) / r_lag;
        I(lag, vss) <+ ddt(V(lag, vss)) / (`M_TWO_PI * f_pole * r_lag);

        // tanh-limited transconductance into pre, its output resistance, bounded by the rails
        i_pre = bias_ratio * i_max * tanh(gm * V(lag, vss) / i_max);
        v_pre = V(pre, vss);
        clamp_high = v_soft * ln(1 + limexp(V(pre, vdd) / v_soft));
        clamp_low = v_soft * ln(1 + limexp(V(vss, pre) / v_soft));
        I(pre, vss) <+ -i_pre + (v_pre - v_threshold) / r_out + g_clamp * (clamp_high - clamp_low);

        // power-up hold timer, charged to half VDD in t_hold and emptied into vdd on a dropout
        hold_over = V(hold, vdd) * 0.5 * (1 + tanh(V(hold, vdd) / v_soft));
        I(vdd, hold) <+ c_hold * V(vdd, vss) / (2 * t_hold) * tanh(V(vdd, hold) / v_soft) - g_clamp * hold_over;
        I(hold, vss) <+ g_leak * V(hold, vss) + c_hold * ddt(V(hold, vss));
        hold_on = 0.5 * (1 - tanh((V(hold, vss) - 0.5 * V(vdd, vss)) / v_soft));

        // output stage, uv high below the trip or while the hold is on
        comparator_high = 0.5 * (1 + tanh((v_pre - v_threshold) / v_edge));
        I(uv, vss) <+ (V(uv, vss) - V(vdd, vss) * (1 - (1 - comparator_high) * (1 - hold_on))) / r_drive;

        // deglitch integrator on a capacitor from vdd, charged while uv is high and preset to vdd during the hold
        uv_high = 0.5 * (1 + tanh((V(uv, vss) - 0.5 * V(vdd, vss)) / v_soft));
        I(vdd, dg) <+ c_deglitch * ddt(V(vdd, dg));
        I(vdd, dg) <+ i_charge * uv_high * tanh(V(vdd, dg) / v_soft) + g_preset * hold_on * V(vdd, dg);
        I(dg, vss) <+ i_sink * (1 - uv_high) * tanh(V(dg, vss) / v_soft);

        // trigger with hysteresis, its level set by its own state through a 1 us lag
        // The level follows a sharpened copy of the state, so the loop cannot regenerate until dg is within a
        // few v_soft of the level: with the state itself, it fired 43 mV under v_rise at ff, 12% early.
        latch_state = 0.5 * (1 + tanh((V(latch, vss) - 0.5) / 0.05));
        trigger = v_fall + (v_rise - v_fall) * (1 - latch_state);
        latch_target = 0.5 * (1 + tanh((V(dg, vss) - trigger) / v_soft));
        I(latch, vss) <+ (V(latch, vss) - latch_target) / r_lag + c_latch * ddt(V(latch, vss));

        // uvd high once the trigger has fired or while the hold is on
        deglitched_high = 1 - (1 - V(latch, vss)) * (1 - hold_on);
        I(uvd, vss) <+ (V(uvd, vss) - V(vdd, vss) * deglitched_high) / r_drive;

        // VDD current between its two levels, following the preamplifier drive
        I(vdd, vss) <+ bias_ratio * (i_supply_high + (i_supply_low - i_supply_high) * 0.5 * (1 + tanh(gm * V(lag, vss) / i_max)));
    end
endmodule
