"""Model fit and model bench tests"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import model_bench  # noqa: E402

GM, I_MAX, OFFSET = 270e-9, 12e-9, 1.5e-3
R_OUT, C_PRE = 470e6, 78e-15


def preamp_current(v_input, gm=GM, i_max=I_MAX, offset=OFFSET):
    return i_max * np.tanh(gm * (offset - v_input) / i_max)


# preamplifier transconductance
def test_transconductance_gives_back_gm_limit_and_offset():
    v_input = np.arange(-0.08, 0.0801, 0.5e-3)
    found = fit.transconductance(v_input, preamp_current(v_input))
    assert found["v_offset"] == pytest.approx(OFFSET, abs=20e-6)
    assert found["gm"] == pytest.approx(GM, rel=0.02)
    assert found["i_max"] == pytest.approx(I_MAX, rel=0.03)


def test_transconductance_tells_two_gms_apart():
    v_input = np.arange(-0.08, 0.0801, 0.5e-3)
    low = fit.transconductance(v_input, preamp_current(v_input, gm=GM))
    high = fit.transconductance(v_input, preamp_current(v_input, gm=2 * GM))
    assert high["gm"] / low["gm"] == pytest.approx(2, rel=0.03)


def test_transconductance_keeps_the_offset_sign():
    v_input = np.arange(-0.08, 0.0801, 0.5e-3)
    assert fit.transconductance(v_input, preamp_current(v_input, offset=-2e-3))["v_offset"] == pytest.approx(-2e-3, abs=20e-6)


def test_transconductance_refuses_a_swapped_sign():
    v_input = np.arange(-0.08, 0.0801, 0.5e-3)
    with pytest.raises(fit.FitError, match="sign"):
        fit.transconductance(v_input, -preamp_current(v_input))


def test_transconductance_refuses_missing_and_garbled_records():
    with pytest.raises(fit.FitError):
        fit.transconductance([], [])
    v_input = np.arange(-0.08, 0.0801, 0.5e-3)
    current = preamp_current(v_input)
    current[10] = np.nan
    with pytest.raises(fit.FitError, match="finite"):
        fit.transconductance(v_input, current)
    with pytest.raises(fit.FitError, match="unequal"):
        fit.transconductance(v_input, current[:-3])


# output resistance and pole
def test_output_admittance():
    frequency = np.logspace(0, 6, 61)
    admittance = 1 / R_OUT + 2j * math.pi * frequency * C_PRE
    assert fit.output_admittance(frequency, admittance) == pytest.approx(R_OUT, rel=1e-3)
    assert fit.output_admittance(frequency, 2 * admittance) == pytest.approx(R_OUT / 2, rel=1e-3)


def test_output_admittance_refuses_an_inductive_or_negative_node():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(fit.FitError):
        fit.output_admittance(frequency, 1 / R_OUT - 2j * math.pi * frequency * C_PRE)
    with pytest.raises(fit.FitError):
        fit.output_admittance(frequency, -1 / R_OUT + 2j * math.pi * frequency * C_PRE)


def lagged_crossing(tau, slope, start):
    """Zero crossing of a ramp from -start through one pole, integrated step by step."""
    step = tau / 2000
    time = -start / slope
    state = -start
    while state < 0:
        drive = slope * time
        state += (drive - state) * step / tau
        time += step
    return time


def test_ramp_pole_gives_back_the_pole():
    tau = 25e-6
    delay = lagged_crossing(tau, 333.3, 0.2)
    assert fit.ramp_pole(delay, 333.3, 0.2) == pytest.approx(1 / (2 * math.pi * tau), rel=0.01)
    # a short lead before the crossing shortens the delay of the same pole
    short = lagged_crossing(tau, 333.3, 0.005)
    assert short < delay
    assert fit.ramp_pole(short, 333.3, 0.005) == pytest.approx(1 / (2 * math.pi * tau), rel=0.01)
    assert fit.ramp_pole(2 * delay, 333.3, 0.2) == pytest.approx(1 / (4 * math.pi * tau), rel=0.01)


def test_ramp_pole_refuses_impossible_records():
    with pytest.raises(fit.FitError):
        fit.ramp_pole(-25e-6, 333.3, 0.2)
    with pytest.raises(fit.FitError):
        fit.ramp_pole(25e-6, 333.3, 0.0)
    with pytest.raises(fit.FitError):
        fit.ramp_pole(25e-6, -333.3, 0.2)


# gain-stage threshold on pre
def test_threshold_and_edge_width():
    v_pre = np.arange(0.02, 0.58, 1e-4)
    uv = 0.6 * 0.5 * (1 + np.tanh((v_pre - 0.288) / 0.8e-3))
    v_threshold, v_edge = fit.threshold(v_pre, uv, 0.6)
    assert v_threshold == pytest.approx(0.288, abs=1e-4)
    assert v_edge == pytest.approx(0.8e-3, rel=0.1)


def test_threshold_refuses_a_swapped_edge():
    v_pre = np.arange(0.02, 0.58, 1e-3)
    uv = 0.6 * 0.5 * (1 - np.tanh((v_pre - 0.288) / 2e-3))
    with pytest.raises(fit.FitError, match="rise"):
        fit.threshold(v_pre, uv, 0.6)


# divider
def divider_record(r_unit=833e3, r_switch=8.5e3, vstor=1.2):
    bottom_on = 1 / (1 / r_unit + 1 / r_switch)
    ratio_uv = (17 * r_unit + bottom_on) / (53 * r_unit + bottom_on)
    return vstor, vstor * 18 / 54, vstor / (54 * r_unit), vstor, vstor * ratio_uv


def test_divider_gives_back_units_and_switch():
    found = fit.divider(*divider_record())
    assert found["ratio_good"] == pytest.approx(1 / 3, rel=1e-9)
    assert found["r_unit"] == pytest.approx(833e3, rel=1e-6)
    assert found["r_switch"] == pytest.approx(8.5e3, rel=1e-4)
    assert fit.divider(*divider_record(r_switch=17e3))["r_switch"] == pytest.approx(17e3, rel=1e-4)


def test_divider_refuses_swapped_states():
    vstor, tap_good, current, _, tap_uv = divider_record()
    with pytest.raises(fit.FitError, match="order"):
        fit.divider(vstor, tap_uv, current, vstor, tap_good)


def test_tap_capacitance_from_group_delay():
    frequency = np.logspace(0, 6, 61)
    tau = 10e-6
    response = (1 / 3) / (1 + 2j * math.pi * frequency * tau)
    assert fit.tap_capacitance(frequency, response, 10e6) == pytest.approx(1e-12, rel=0.01)
    with pytest.raises(fit.FitError, match="leads"):
        fit.tap_capacitance(frequency, np.conj(response), 10e6)


def test_switch_threshold():
    v_gate = np.arange(0, 0.6, 2e-3)
    ratio = 0.3208 + 0.0125 * 0.5 * (1 - np.tanh((v_gate - 0.34) / 0.02))
    assert fit.switch_threshold(v_gate, ratio) == pytest.approx(0.34, abs=2e-3)
    with pytest.raises(fit.FitError):
        fit.switch_threshold(v_gate, ratio[::-1])


def test_bias_slope():
    thermal = fit.BOLTZMANN_OVER_CHARGE * 300.15
    drop, slope = fit.bias(0.6, 0.6 - 0.245, 0.6 - 0.245 - 1.5 * thermal * math.log(2), 27)
    assert drop == pytest.approx(0.245)
    assert slope == pytest.approx(1.5, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.bias(0.6, 0.35, 0.36, 27)


def test_model_card_needs_every_parameter():
    parameters = {key: 1.0 for key in fit.CARD_ORDER}
    card = fit.model_card(parameters)
    assert card.startswith(".model fw_model frost_warden")
    assert all(f"{key}=" in card for key in fit.CARD_ORDER)
    del parameters["gm"]
    with pytest.raises(fit.FitError, match="gm"):
        fit.model_card(parameters)


# model bench
def test_trip_error_is_absolute_in_both_orders():
    assert model_bench.trip_error(1.2006, 1.2000) == pytest.approx(0.6)
    assert model_bench.trip_error(1.2000, 1.2006) == pytest.approx(0.6)
    with pytest.raises(model_bench.BenchError):
        model_bench.trip_error(float("nan"), 1.2)
    with pytest.raises(model_bench.BenchError):
        model_bench.trip_error(-1.2, 1.2)


def test_hysteresis_from_ratios():
    parameters = {"v_offset": 0.0, "ratio_good": 1 / 3, "ratio_uv": 17 / 53}
    assert model_bench.hysteresis(0.4, parameters) == pytest.approx(0.4 * (53 / 17 - 3) * 1e3)


CORE = """* cells
.subckt fw_core vdd vss tap ref vref ibias uv hold uvd
X1 pre side vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 out pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends fw_core
.subckt fw_divider vstor vss vref tap ref uv
.ends fw_divider
"""


def test_probe_brings_out_pre():
    probe = model_bench.probe_netlist(CORE)
    assert probe.startswith(".subckt fw_core_probe vdd vss tap ref vref ibias uv hold uvd pre\n")
    assert "X2 out pre vss vss" in probe
    assert probe.rstrip().endswith(".ends fw_core_probe")
    assert "fw_divider" not in probe


def test_probe_refuses_a_core_without_pre_or_two_cores():
    with pytest.raises(model_bench.BenchError, match="pre"):
        model_bench.probe_netlist(CORE.replace(" pre ", " mid "))
    with pytest.raises(model_bench.BenchError, match="2 fw_core"):
        model_bench.probe_netlist(CORE + CORE)


def test_echoed_values():
    log = "noise\nfree_high 3.1e-08 0.355 0.02 1e-06 0.6 0.4\nend\n"
    assert model_bench.echoed(log, "free_high", 6)[1] == pytest.approx(0.355)
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed(log, "free_low", 6)
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed(log.replace("0.355", "0.3x5"), "free_high", 6)
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed(log, "free_high", 5)


def test_wrdata_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.1 1.0 0.1 2.0\n0.2 1.5 0.2 2.5\n")
    scale, (first, second) = model_bench.wrdata(path, 2)
    assert list(scale) == [0.1, 0.2] and list(second) == [2.0, 2.5]
    with pytest.raises(model_bench.BenchError):
        model_bench.wrdata(path, 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.wrdata(tmp_path / "missing.txt", 2)
    path.write_text("0.1 1.0 0.1 2.0\n0.2 x 0.2 2.5\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.wrdata(path, 2)


# deglitch integrator
def deglitch_record(charge=1.5e-9, sink=1.0e-9, v_rise=0.35, v_fall=0.15, vdd=0.6, c=1e-12):
    """dg charged from 0 V while uv is high from 0.1 ms, and sunk from VDD once uv falls at 1 ms."""
    time = np.linspace(0, 2e-3, 20001)
    uv = np.where((time >= 0.1e-3) & (time < 1e-3), vdd, 0.0)
    dg = np.zeros_like(time)
    uvd = np.zeros_like(time)
    level, high = 0.0, False
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        level += (charge if uv[index] > 0 else -sink) * step / c
        level = min(max(level, 0.0), vdd)
        high = level > v_rise if not high else level > v_fall
        dg[index], uvd[index] = level, vdd if high else 0.0
    return time, dg, uv, uvd


def test_deglitch_gives_back_currents_and_levels():
    found = fit.deglitch(*deglitch_record(), vdd=0.6, c_deglitch=1e-12)
    assert found["i_charge"] == pytest.approx(1.5e-9, rel=0.01)
    assert found["i_sink"] == pytest.approx(1.0e-9, rel=0.01)
    assert found["v_rise"] == pytest.approx(0.35, abs=2e-3)
    assert found["v_fall"] == pytest.approx(0.15, abs=2e-3)
    assert found["deglitch_rise"] == pytest.approx(0.35e-12 / 1.5e-9, rel=0.01)
    assert found["deglitch_fall"] == pytest.approx(0.45e-12 / 1.0e-9, rel=0.01)


@pytest.mark.parametrize("charge, sink", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_deglitch_keeps_charge_and_sink_apart(charge, sink):
    found = fit.deglitch(*deglitch_record(charge=charge, sink=sink), vdd=0.6, c_deglitch=1e-12)
    assert found["i_charge"] == pytest.approx(charge, rel=0.01)
    assert found["i_sink"] == pytest.approx(sink, rel=0.01)


def test_deglitch_refuses_uvd_ahead_of_uv():
    time, dg, uv, uvd = deglitch_record()
    with pytest.raises(fit.FitError):
        fit.deglitch(time, dg, uv, np.roll(uvd, -3000), vdd=0.6, c_deglitch=1e-12)


def test_deglitch_refuses_swapped_levels():
    time, dg, uv, uvd = deglitch_record()
    with pytest.raises(fit.FitError):
        fit.deglitch(time, 0.6 - dg, uv, uvd, vdd=0.6, c_deglitch=1e-12)


def test_deglitch_refuses_a_short_record():
    time, dg, uv, uvd = deglitch_record()
    with pytest.raises(fit.FitError):
        fit.deglitch(time[:5], dg[:5], uv[:5], uvd[:5], vdd=0.6, c_deglitch=1e-12)
