"""frost_warden model parameter fit"""

import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
DIVIDER_UNITS = (36, 17, 1)
UNIT_COUNTS = ("n_top", "n_mid", "n_bottom")

# parameters of the Verilog-A model, in the order of its .model card
CARD_ORDER = UNIT_COUNTS + ("r_unit", "r_switch", "v_switch", "c_tap",
              "gm", "i_max", "v_offset", "r_out", "f_pole", "v_threshold", "v_edge",
              "i_bias", "v_bias", "n_bias", "i_supply_high", "i_supply_low", "t_hold",
              "c_deglitch", "i_charge", "i_sink", "v_rise", "v_fall")


class FitError(Exception):
    """A record that can't give a model parameter."""


def record(name, *columns, least=2):
    """Columns as float arrays of one length, finite, with at least `least` points."""
    arrays = [np.asarray(column, dtype=float) for column in columns]
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise FitError(f"{name}: columns of unequal length {sorted(lengths)}")
    if lengths.pop() < least:
        raise FitError(f"{name}: fewer than {least} points")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: a value is not finite")
    return arrays


def crossing_steps(y, level):
    """Indices after which y rises through level, and those after which it falls through it."""
    above = y > level
    return np.nonzero(~above[:-1] & above[1:])[0], np.nonzero(above[:-1] & ~above[1:])[0]


def crossing_at(x, y, level, step):
    """x where y crosses level between step and step + 1, by linear interpolation."""
    share = (level - y[step]) / (y[step + 1] - y[step])
    return float(x[step] + share * (x[step + 1] - x[step]))


def single_crossing(x, y, level, edge, name):
    """x at the one crossing of y through level, rising or falling with x."""
    rises, falls = crossing_steps(y, level)
    steps, wrong = (rises, falls) if edge == "rise" else (falls, rises)
    if len(steps) != 1 or len(wrong):
        raise FitError(f"{name}: {len(steps)} {edge} and {len(wrong)} opposite crossings, not one {edge}")
    return crossing_at(x, y, level, steps[0])


def divider(vstor_good, tap_good, current_good, vstor_uv, tap_uv, units=DIVIDER_UNITS):
    """Divider ratios in both uv states, the unit resistance and the MH on-resistance."""
    n_top, n_mid, n_bottom = units
    total = n_top + n_mid + n_bottom
    record("divider", [vstor_good, tap_good, current_good, vstor_uv, tap_uv], least=5)
    if vstor_good <= 0 or vstor_uv <= 0 or current_good <= 0:
        raise FitError("divider: VSTOR or its current is not positive")
    ratio_good = tap_good / vstor_good
    ratio_uv = tap_uv / vstor_uv
    if not 0 < ratio_uv < ratio_good < 1:
        raise FitError(f"divider: ratios {ratio_good:.5g} (uv low) and {ratio_uv:.5g} (uv high) out of order")

    # bottom of the divider with MH on, in units, from the uv-high ratio
    bottom_on = (ratio_uv * (n_top + n_mid) - n_mid) / (1 - ratio_uv)
    if not 0 < bottom_on < n_bottom:
        raise FitError(f"divider: MH-on bottom of {bottom_on:.4g} units is outside 0 to {n_bottom}")
    r_unit = vstor_good / (current_good * total)
    r_switch = r_unit * bottom_on * n_bottom / (n_bottom - bottom_on)
    return {"ratio_good": ratio_good, "ratio_uv": ratio_uv, "r_unit": r_unit, "r_switch": r_switch,
            **dict(zip(UNIT_COUNTS, units))}


def switch_threshold(v_gate, ratio):
    """MH gate voltage halfway between the two divider ratios."""
    v_gate, ratio = record("switch", v_gate, ratio, least=3)
    order = np.argsort(v_gate)
    v_gate, ratio = v_gate[order], ratio[order]
    if ratio[-1] >= ratio[0]:
        raise FitError("switch: the ratio does not fall as the MH gate rises")
    return single_crossing(v_gate, ratio, 0.5 * (ratio[0] + ratio[-1]), "fall", "switch")


def tap_capacitance(frequency, response, r_thevenin):
    """Tap capacitance from the low-frequency group delay of tap over VSTOR."""
    frequency, real, imaginary = record("tap response", frequency, response.real, response.imag)
    if r_thevenin <= 0:
        raise FitError("tap response: Thevenin resistance is not positive")
    omega = 2 * math.pi * frequency
    phase = np.unwrap(np.angle(real + 1j * imaginary))
    delay = -phase[0] / omega[0]
    if delay <= 0:
        raise FitError("tap response: tap leads VSTOR")
    if omega[0] * delay > 0.2:
        raise FitError("tap response: the lowest frequency is not below the pole")
    return delay / r_thevenin


def threshold(v_pre, uv, vdd):
    """pre at which uv rises through half VDD, and the output stage's width referred to pre."""
    v_pre, uv = record("threshold", v_pre, uv, least=5)
    order = np.argsort(v_pre)
    v_pre, uv = v_pre[order], uv[order]
    v_threshold = single_crossing(v_pre, uv, vdd / 2, "rise", "threshold")
    near = (uv > 0.25 * vdd) & (uv < 0.75 * vdd)
    if np.count_nonzero(near) >= 2:
        slope = np.polyfit(v_pre[near], uv[near], 1)[0]
    else:
        index = np.searchsorted(v_pre, v_threshold)
        index = min(max(index, 1), len(v_pre) - 1)
        slope = (uv[index] - uv[index - 1]) / (v_pre[index] - v_pre[index - 1])
    if slope <= 0:
        raise FitError("threshold: uv does not rise with pre")
    return v_threshold, vdd / (2 * slope)


def transconductance(v_input, i_pre, window=3e-3):
    """Offset, Gm and current limit from the current into pre against tap minus ref.

    The current must fall as tap rises. The offset is tap minus ref where it crosses zero.
    """
    v_input, i_pre = record("transconductance", v_input, i_pre, least=8)
    order = np.argsort(v_input)
    v_input, i_pre = v_input[order], i_pre[order]
    if i_pre[-1] >= i_pre[0]:
        raise FitError("transconductance: the current rises with tap, so the sign is swapped")
    v_offset = single_crossing(v_input, i_pre, 0.0, "fall", "transconductance")

    # Gm as the slope around the offset
    near = np.abs(v_input - v_offset) <= window
    if np.count_nonzero(near) < 3:
        raise FitError("transconductance: fewer than three points around the offset")
    gm = -float(np.polyfit(v_input[near] - v_offset, i_pre[near], 1)[0])

    # current limit of the tanh with offset and Gm held
    def misfit(i_max):
        return float(np.sum((i_pre - i_max * np.tanh(gm * (v_offset - v_input) / i_max)) ** 2))

    largest = float(np.max(np.abs(i_pre)))
    result = minimize_scalar(misfit, bounds=(0.2 * largest, 20 * largest), method="bounded",
                             options={"xatol": 1e-4 * largest})
    if not result.success:
        raise FitError("transconductance: the current-limit fit did not converge")
    return {"v_offset": v_offset, "gm": gm, "i_max": float(result.x)}


def output_admittance(frequency, admittance):
    """Output resistance of pre from its lowest-frequency admittance, which must be capacitive."""
    frequency, real, imaginary = record("admittance", frequency, admittance.real, admittance.imag)
    if real[0] <= 0 or imaginary[0] <= 0:
        raise FitError("admittance: pre is not a resistance with a capacitance at the lowest frequency")
    return 1 / real[0]


def ramp_pole(delay, slope, start):
    """Pole that delays a falling input ramp by the measured time.

    The drive rises at slope (V/s) from -start through zero. Through one pole of time constant tau its
    lagged copy crosses zero at the delay d that solves d - tau + tau exp(-(d + start / slope) / tau) = 0.
    """
    if delay <= 0 or slope <= 0 or start <= 0:
        raise FitError("ramp pole: delay, slope and start overdrive must be positive")
    lead = start / slope

    def misfit(tau):
        return delay - tau + tau * math.exp(-(delay + lead) / tau)

    tau = brentq(misfit, delay * 1e-3, delay * 1e3)
    return 1 / (2 * math.pi * tau)


def bias(vdd, v_ibias, v_ibias_double, temperature):
    """Drop across the bias diode at the nominal current and its weak-inversion slope."""
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    drop, drop_double = vdd - v_ibias, vdd - v_ibias_double
    if drop <= 0 or drop_double <= drop:
        raise FitError("bias: the diode drop does not grow with its current")
    return drop, (drop_double - drop) / (thermal * math.log(2))


def pulse_edges(x, y, level, name):
    """x at the rising and the falling crossing of one pulse of y through level."""
    rises, falls = crossing_steps(y, level)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise FitError(f"{name}: {len(rises)} rising and {len(falls)} falling crossings, not one pulse")
    return [crossing_at(x, y, level, rises[0]), crossing_at(x, y, level, falls[0])]


def deglitch(time, dg, uv, uvd, vdd, c_deglitch):
    """Charge and sink currents of the deglitch integrator and its two trigger levels.

    The record holds one uv pulse that is long enough for uvd to follow it, with dg settled low before it.
    """
    time, dg, uv, uvd = record("deglitch", time, dg, uv, uvd, least=10)
    if vdd <= 0 or c_deglitch <= 0:
        raise FitError("deglitch: VDD and the capacitance must be positive")
    half = vdd / 2
    uv_rise, uv_fall = pulse_edges(time, uv, half, "deglitch uv")
    uvd_rise, uvd_fall = pulse_edges(time, uvd, half, "deglitch uvd")
    if not uv_rise < uvd_rise < uv_fall < uvd_fall:
        raise FitError("deglitch: uvd does not follow each uv edge before the next")

    # trigger levels where uvd switches
    v_rise = float(np.interp(uvd_rise, time, dg))
    v_fall = float(np.interp(uvd_fall, time, dg))
    if not 0 < v_fall < v_rise < vdd:
        raise FitError(f"deglitch: trigger levels {v_rise:.3g} V rising and {v_fall:.3g} V falling out of order")

    # Effective currents take dg from its level at the uv edge to the trigger level in the measured time.
    # They carry the charge that the copy stack's inner nodes share with dg at each edge, which a slope
    # read between the levels leaves out, so the integrator gives back the block's deglitch times.
    start_rise = float(np.interp(uv_rise, time, dg))
    start_fall = float(np.interp(uv_fall, time, dg))
    if not start_rise < v_rise or not start_fall > v_fall:
        raise FitError("deglitch: dg starts past the trigger level that it is to reach")
    return {"c_deglitch": c_deglitch,
            "i_charge": c_deglitch * (v_rise - start_rise) / (uvd_rise - uv_rise),
            "i_sink": c_deglitch * (start_fall - v_fall) / (uvd_fall - uv_fall),
            "v_rise": v_rise, "v_fall": v_fall,
            "deglitch_rise": uvd_rise - uv_rise, "deglitch_fall": uvd_fall - uv_fall}


def model_card(parameters, name="fw_model"):
    """The .model line of the Verilog-A module with every parameter."""
    missing = [key for key in CARD_ORDER if key not in parameters]
    if missing:
        raise FitError(f"model card: no value for {', '.join(missing)}")
    words = []
    for key in CARD_ORDER:
        value = parameters[key]
        if not math.isfinite(value):
            raise FitError(f"model card: {key} is not finite")
        words.append(f"{key}={int(value)}" if key in UNIT_COUNTS else f"{key}={value:.6g}")
    return f".model {name} frost_warden\n+ " + "\n+ ".join(words) + "\n"
