// frost_warden behavioural model

`include "constants.vams"
`include "disciplines.vams"

module frost_warden(vstor, vdd, vss, vref, ibias, uv);
    inout vstor, vdd, vss, vref, ibias, uv;
    electrical vstor, vdd, vss, vref, ibias, uv;
    electrical tap, hyst, pre, hold;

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

    // preamplifier, Gm in S, current limit in A, offset (tap minus ref at the trip) in V
    parameter real gm = 0.27e-6 from (0:inf);
    parameter real i_max = 11.5e-9 from (0:inf);
    parameter real v_offset = 0.0;
    // output resistance in ohm and its pole in Hz
    parameter real r_out = 474e6 from (0:inf);
    parameter real f_pole = 5e3 from (0:inf);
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

    // rail clamp of the preamplifier output and the hold timer
    localparam real g_clamp = 1e-6;
    localparam real v_soft = 10e-3;
    localparam real c_hold = 1e-12;
    localparam real g_leak = 1e-12;

    real v_tap, drive, bias_ratio, i_bias_pin, i_pre, c_pre, v_pre;
    real switch_on, comparator_high, hold_on, clamp_high, clamp_low, hold_over;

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

        // tanh-limited transconductance into pre, positive below the trip
        v_tap = V(tap, vss);
        drive = V(vref, vss) + v_offset - v_tap;
        i_pre = bias_ratio * i_max * tanh(gm * drive / i_max);

        // pre node, one pole at f_pole, bounded by the rails
        c_pre = 1 / (`M_TWO_PI * r_out * f_pole);
        v_pre = V(pre, vss);
        clamp_high = v_soft * ln(1 + limexp(V(pre, vdd) / v_soft));
        clamp_low = v_soft * ln(1 + limexp(V(vss, pre) / v_soft));
        I(pre, vss) <+ -i_pre + (v_pre - v_threshold) / r_out + g_clamp * (clamp_high - clamp_low);
        I(pre, vss) <+ c_pre * ddt(v_pre);

        // power-up hold timer, charged to half VDD in t_hold and emptied into vdd on a dropout
        hold_over = V(hold, vdd) * 0.5 * (1 + tanh(V(hold, vdd) / v_soft));
        I(vdd, hold) <+ c_hold * V(vdd, vss) / (2 * t_hold) * tanh(V(vdd, hold) / v_soft) - g_clamp * hold_over;
        I(hold, vss) <+ g_leak * V(hold, vss) + c_hold * ddt(V(hold, vss));
        hold_on = 0.5 * (1 - tanh((V(hold, vss) - 0.5 * V(vdd, vss)) / v_soft));

        // output stage, uv high below the trip or while the hold is on
        comparator_high = 0.5 * (1 + tanh((v_pre - v_threshold) / v_edge));
        I(uv, vss) <+ (V(uv, vss) - V(vdd, vss) * (1 - (1 - comparator_high) * (1 - hold_on))) / r_drive;

        // VDD current between its two levels, following the preamplifier drive
        I(vdd, vss) <+ bias_ratio * (i_supply_high + (i_supply_low - i_supply_high) * 0.5 * (1 + tanh(gm * drive / i_max)));
    end
endmodule
