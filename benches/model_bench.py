#!/usr/bin/env python3
"""frost_warden model bench"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import measure  # noqa: E402

DECKS = ROOT / "benches" / "model"
MODEL_SOURCE = ROOT / "model" / "frost_warden.va"
SHARED_FILES = (ROOT / "benches" / "frame.spice", ROOT / "benches" / "input_string.spice",
                DECKS / "trip_ramp.spice", DECKS / "sweep_ramp.spice", DECKS / "anchor_ramps.spice")
CORE_HEADER = ".subckt fw_core vdd vss tap ref vref ibias uv hold uvd"
NGSPICE_MINUTES = 10

# input span of the held-pre sweep, tap above vref with VSTOR at 1.8 V, tap ramp of 1 V/ms on VSTOR
SWEEP_SPAN = 0.08
TAP_HIGH = 0.2
TAP_SLOPE = 1e3 / 3

# ramp rates of the delay sweep in V/s, and those that the transistors anchor
SWEEP_RATES = (1, 3, 10, 30, 100, 300, 1e3, 3e3, 1e4)
ANCHOR_RATES = (100, 1e3, 1e4)
SWEEP_FALL = 1.5e-3
SWEEP_START, SWEEP_STOP = 1.8, 1.0

# deglitch capacitance that the fitted currents are referred to, the MIM and dg junctions at tt of the first
# 13.6 um sizing (0.40 pF at 13.1 um); the currents are fitted from the block's times, so the model's times do
# not depend on it. Then the part of the block run after the first release, when dg has settled low.
C_DEGLITCH = 0.42e-12
DEGLITCH_FROM = 0.5e-3

# static trip of the model, from a ramp slow enough that its lag moves VSTOR by microvolts
STATIC_RATE = 0.1
STATIC_SPAN = 0.02


class BenchError(Exception):
    """A run that can't give a figure."""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_VREF", "SIGNOFF_IBIAS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    try:
        for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_IBIAS"):
            values[name] = float(values[name])
    except ValueError as error:
        raise BenchError(f"unreadable corner value: {error}") from None
    return values


def probe_netlist(text):
    """A copy of fw_core with pre brought out as a tenth port."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == CORE_HEADER]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} fw_core definitions, not one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            break
    else:
        raise BenchError("fw_core has no .ends")
    body = lines[start + 1:end]
    if not any(re.search(r"\spre(\s|$)", line) for line in body):
        raise BenchError("fw_core has no net pre")
    return "\n".join([CORE_HEADER.replace("fw_core", "fw_core_probe") + " pre"] + body + [".ends fw_core_probe", ""])


def write_params(folder, params=None, control=None):
    lines = ["* values for the next deck, written by the model bench"]
    lines += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    lines += [f".csparam {name}={value:.9g}" for name, value in (control or {}).items()]
    (folder / "params.spice").write_text("\n".join(lines) + "\n")


def run_deck(folder, deck):
    """Run one deck in the run folder and return its log."""
    shutil.copy(DECKS / deck, folder / deck)
    print(f"running {deck}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} took over {NGSPICE_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}")
    failures = [line for line in log.split("\n")
                if re.search(r"\berror\b|aborted|timestep too small|singular matrix", line, re.IGNORECASE)]
    if failures:
        raise BenchError(f"{deck}: {failures[0].strip()}")
    return log


def echoed(log, tag, count):
    """The numbers of the one log line that begins with tag."""
    found = []
    for line in log.split("\n"):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != count + 1:
            raise BenchError(f"{tag}: {len(words) - 1} values, not {count}")
        try:
            found.append([float(word) for word in words[1:]])
        except ValueError:
            raise BenchError(f"{tag}: unreadable value in {line.strip()!r}") from None
    if len(found) != 1:
        raise BenchError(f"{tag}: {len(found)} lines in the log")
    values = np.array(found[0])
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{tag}: a value is not finite")
    return values


def wrdata(path, count):
    """Scale and count value columns of an ngspice wrdata file."""
    if not path.is_file():
        raise BenchError(f"no file {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 2:
        raise BenchError(f"{path.name}: {table.shape[1]} columns and {table.shape[0]} rows, not {2 * count} columns")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name}: a value is not finite")
    scale = table[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.allclose(table[:, column], scale):
            raise BenchError(f"{path.name}: scale columns differ")
    return scale, [table[:, column] for column in range(1, 2 * count, 2)]


def check_nodes(where, voltages, vb=None):
    """Raise when a node leaves the physical range or the bias pin sits too low."""
    for name, value in voltages.items():
        problem = measure.span_problem(name, value)
        if problem:
            raise BenchError(f"{where}: {problem}")
    if vb is not None and float(np.min(vb)) < measure.VB_MIN:
        raise BenchError(f"{where}: ibias at {float(np.min(vb)):.3g} V, below {measure.VB_MIN} V")


def check_level(where, uv, vdd, high):
    if high and uv < (1 - measure.LEVEL_MARGIN) * vdd or not high and uv > measure.LEVEL_MARGIN * vdd:
        raise BenchError(f"{where}: uv at {uv:.3g} V is not {'high' if high else 'low'}")


def core_free(folder, corner):
    vdd, vref, ibias = corner["SIGNOFF_VDD"], corner["SIGNOFF_VREF"], corner["SIGNOFF_IBIAS"]
    write_params(folder, control={"tap_high": vref + TAP_HIGH, "bias_double": 2 * ibias})
    log = run_deck(folder, "core_free.spice")
    high = echoed(log, "free_high", 6)
    low = echoed(log, "free_low", 6)
    double = echoed(log, "free_bias_double", 1)
    for where, values in (("tap high", high), ("tap at 0 V", low)):
        check_nodes(where, dict(zip(("ibias", "pre", "uv", "tap", "ref"), values[1:])), vb=values[1])
    check_level("tap high", high[3], vdd, high=False)
    check_level("tap at 0 V", low[3], vdd, high=True)
    v_bias, n_bias = fit.bias(vdd, high[1], double[0], corner["SIGNOFF_TEMP"])
    return {"i_supply_high": high[0] - ibias, "i_supply_low": low[0] - ibias, "i_bias": ibias,
            "v_bias": v_bias, "n_bias": n_bias}


def core_threshold(folder, corner):
    vdd = corner["SIGNOFF_VDD"]
    write_params(folder, control={"pre_top": vdd - 0.02})
    run_deck(folder, "core_threshold.spice")
    v_pre, (uv, vb, tap, ref) = wrdata(folder / "core_threshold.txt", 4)
    check_nodes("threshold sweep", {"uv": uv, "tap": tap, "ref": ref}, vb=vb)
    v_threshold, v_edge = fit.threshold(v_pre, uv, vdd)
    return {"v_threshold": v_threshold, "v_edge": v_edge}


def core_transconductance(folder, corner, v_threshold):
    vref = corner["SIGNOFF_VREF"]
    write_params(folder, params={"v_threshold": v_threshold},
                 control={"tap_low": vref - SWEEP_SPAN, "tap_high": vref + SWEEP_SPAN})
    run_deck(folder, "core_transconductance.spice")
    tap_source, (v_input, current, vb) = wrdata(folder / "core_transconductance.txt", 3)
    check_nodes("held-pre sweep", {}, vb=vb)
    figures = fit.transconductance(v_input, current)
    figures["tap_balance"] = fit.single_crossing(tap_source, current, 0.0, "fall", "tap balance")
    return figures


def core_held(folder, v_threshold, tap_balance):
    write_params(folder, params={"v_threshold": v_threshold, "tap_balance": tap_balance})
    run_deck(folder, "core_held.spice")
    figures = {}
    frequency, (real, imaginary) = wrdata(folder / "core_admittance.txt", 2)
    figures["r_out"] = fit.output_admittance(frequency, real + 1j * imaginary)

    frequency, (real, imaginary) = wrdata(folder / "core_tap.txt", 2)
    c_input = imaginary[0] / (2 * math.pi * frequency[0])
    if c_input <= 0:
        raise BenchError("tap input: the core's tap port is not capacitive")
    figures["c_input"] = c_input
    return figures


def core_ramp(folder, parameters):
    """Delay of the core from tap crossing the offset to uv at half VDD, and the pole that gives it."""
    write_params(folder, params={"slope": TAP_SLOPE}, control={"t_end": 2e-3 + 0.3 / TAP_SLOPE})
    run_deck(folder, "core_ramp.spice")
    try:
        plots = measure.read_raw(folder / "core_ramp.raw")
        measure.require_valid(plots)
        plot = plots[0]
        mask = measure.window_mask(plot, 2)
        time = plot["time"][mask]
        v_input = plot["tap"][mask] - plot["ref"][mask] - parameters["v_offset"]
        crossed = measure.crossings(time, v_input, 0.0, "fall")
        if len(crossed) != 1:
            raise BenchError(f"core ramp: the input crosses the offset {len(crossed)} times, not once")
        answered = measure.uv_edge(plot, mask, "rise")
    except measure.MeasureError as error:
        raise BenchError(f"core ramp: {error}") from None
    near = np.abs(time - crossed[0]) <= 20e-6
    if np.count_nonzero(near) < 3:
        raise BenchError("core ramp: fewer than three points around the crossing")
    slope = -float(np.polyfit(time[near], v_input[near], 1)[0])
    delay = answered - float(crossed[0])
    return {"block_delay": delay, "f_pole": fit.ramp_pole(delay, slope, float(v_input[0]))}


def divider_block(folder, corner, c_input):
    vdd = corner["SIGNOFF_VDD"]
    write_params(folder, params={"c_core_tap": c_input}, control={"supply": vdd})
    log = run_deck(folder, "divider_block.spice")
    good = echoed(log, "divider_good", 4)
    uv = echoed(log, "divider_uv", 4)
    for where, values in (("uv low", good), ("uv high", uv)):
        check_nodes(f"divider, {where}", dict(zip(("vstor", "tap", "hyst"), values[:3])))
    figures = fit.divider(good[0], good[1], good[3], uv[0], uv[1])

    v_gate, (ratio,) = wrdata(folder / "divider_switch.txt", 1)
    figures["v_switch"] = fit.switch_threshold(v_gate, ratio)

    n_top, n_mid, n_bottom = fit.DIVIDER_UNITS
    r_thevenin = figures["r_unit"] * n_top * (n_mid + n_bottom) / (n_top + n_mid + n_bottom)
    frequency, (real, imaginary) = wrdata(folder / "divider_ac.txt", 2)
    figures["c_tap"] = fit.tap_capacitance(frequency, real + 1j * imaginary, r_thevenin)
    return figures


def deglitch_block(folder, corner):
    """Charge and sink currents and trigger levels of the deglitch integrator, from one uv pulse."""
    run_deck(folder, "deglitch_block.spice")
    try:
        plot = measure.read_raw(folder / "deglitch_block.raw")[0]
        check_nodes("deglitch block", plot.voltages(), vb=plot["ibias"][plot["time"] >= DEGLITCH_FROM])
        kept = plot["time"] >= DEGLITCH_FROM
        found = fit.deglitch(plot["time"][kept], plot["dg"][kept], plot["uv"][kept], plot["uvd"][kept],
                             corner["SIGNOFF_VDD"], C_DEGLITCH)
    except (measure.MeasureError, fit.FitError) as error:
        raise BenchError(f"deglitch block: {error}") from None
    return found


def trip_record(folder, deck, raw):
    """Falling trip, start-up time and the VDD timing of a trip-ramp run."""
    run_deck(folder, deck)
    try:
        plots = measure.read_raw(folder / raw)
        measure.require_valid(plots)
        plot = plots[0]
        trip = measure.trip_at(plot, 2, "rise")
        startup = measure.startup_time(plot)
        mask = measure.window_mask(plot, 1)
        time, supply = plot["time"][mask], plot["vdd"][mask]
        half = measure.crossings(time, supply, float(np.max(supply)) / 2, "rise")
        powered = measure.crossings(time, supply, measure.POWERED, "rise")
        deglitched = measure.deglitch_delay(plot, 2, "rise")
    except measure.MeasureError as error:
        raise BenchError(f"{deck}: {error}") from None
    if len(half) != 1 or len(powered) != 1:
        raise BenchError(f"{deck}: VDD does not rise once through half its level and {measure.POWERED} V")
    return {"trip": trip, "startup": startup, "powered_after_half": float(powered[0] - half[0]),
            "deglitch_rise": deglitched}


def compile_model(folder):
    print("compiling the model", flush=True)
    try:
        result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(folder / "model.osdi")],
                                capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise BenchError("openvaf is not on PATH") from None
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "model.osdi").is_file():
        raise BenchError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-300:]}")


def trip_error(model_trip, transistor_trip):
    """Absolute difference of two falling trips on VSTOR, in mV."""
    for value in (model_trip, transistor_trip):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"trip of {value} V is not a VSTOR level")
    return abs(model_trip - transistor_trip) * 1e3


def deglitch_error(model_time, transistor_time):
    """Difference of two deglitch times in percent of the transistors'."""
    for value in (model_time, transistor_time):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"deglitch time of {value} us is not a delay")
    return abs(model_time - transistor_time) / transistor_time * 100


def hysteresis(v_reference, parameters):
    """Hysteresis on VSTOR from the divider ratios and the offset, in mV."""
    v_trip = v_reference + parameters["v_offset"]
    return v_trip * (1 / parameters["ratio_uv"] - 1 / parameters["ratio_good"]) * 1e3


def prepare(corner):
    """Run folder with the header, the cells, the probe copy of the core and the shared decks."""
    folder = Path(corner["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((corner["SIGNOFF_HEADER"], "header.spice"), (corner["SIGNOFF_NETLIST"], "cells.spice")):
        if not Path(source).is_file():
            raise BenchError(f"no file {source}")
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copy(source, folder / name)
    (folder / "probe.spice").write_text(probe_netlist((folder / "cells.spice").read_text()))
    for source in SHARED_FILES:
        shutil.copy(source, folder / source.name)
    return folder


def fit_model(folder, corner):
    """Block runs, transistor trip and the fitted model card, compiled."""
    print("model bench: block runs", flush=True)
    parameters = core_free(folder, corner)
    parameters.update(core_threshold(folder, corner))
    parameters.update(core_transconductance(folder, corner, parameters["v_threshold"]))
    parameters.update(core_held(folder, parameters["v_threshold"], parameters["tap_balance"]))
    parameters.update(core_ramp(folder, parameters))
    parameters.update(divider_block(folder, corner, parameters["c_input"]))
    parameters.update(deglitch_block(folder, corner))

    print("model bench: transistor trip", flush=True)
    transistors = trip_record(folder, "monitor_trip.spice", "monitor_trip.raw")
    parameters["t_hold"] = transistors["startup"] * 1e-6 + transistors["powered_after_half"]
    if parameters["t_hold"] <= 0:
        raise BenchError("the transistors release uv before VDD is half up")

    (folder / "model_card.spice").write_text(
        "* fitted at " + os.environ.get("SIGNOFF_CORNER", "this corner") + " by the model bench\n"
        + fit.model_card(parameters))
    compile_model(folder)
    return parameters, transistors


def model_figures(parameters, transistors, model, corner):
    return {
        "trip_error": trip_error(model["trip"], transistors["trip"]),
        "model_trip": model["trip"],
        "transistor_trip": transistors["trip"],
        "offset_mv": parameters["v_offset"] * 1e3,
        "gm_ns": parameters["gm"] * 1e9,
        "i_max_na": parameters["i_max"] * 1e9,
        "r_out_mohm": parameters["r_out"] * 1e-6,
        "core_delay_us": parameters["block_delay"] * 1e6,
        "pole_khz": parameters["f_pole"] * 1e-3,
        "threshold_v": parameters["v_threshold"],
        "ratio_good": parameters["ratio_good"],
        "ratio_uv": parameters["ratio_uv"],
        "r_unit_kohm": parameters["r_unit"] * 1e-3,
        "r_switch_kohm": parameters["r_switch"] * 1e-3,
        "c_tap_ff": parameters["c_tap"] * 1e15,
        "hysteresis_mv": hysteresis(corner["SIGNOFF_VREF"], parameters),
        "deglitch_error": deglitch_error(model["deglitch_rise"], transistors["deglitch_rise"]),
        "model_deglitch_us": model["deglitch_rise"],
        "transistor_deglitch_us": transistors["deglitch_rise"],
        "block_deglitch_rise_us": parameters["deglitch_rise"] * 1e6,
        "block_deglitch_fall_us": parameters["deglitch_fall"] * 1e6,
        "i_charge_na": parameters["i_charge"] * 1e9,
        "i_sink_na": parameters["i_sink"] * 1e9,
        "v_rise": parameters["v_rise"],
        "v_fall": parameters["v_fall"],
        "model_startup_us": model["startup"],
        "transistor_startup_us": transistors["startup"],
    }


def run_model(arguments):
    corner = environment()
    folder = prepare(corner)
    parameters, transistors = fit_model(folder, corner)
    print("model bench: model trip", flush=True)
    model = trip_record(folder, "model_trip.spice", "model_trip.raw")
    return model_figures(parameters, transistors, model, corner)


def delay_after(plot, window, static_trip):
    """Time from VSTOR falling through the static trip to uv rising through half VDD, in us."""
    mask = measure.window_mask(plot, window)
    passed = measure.crossings(plot["time"][mask], plot["vstor"][mask], static_trip, "fall")
    if len(passed) != 1:
        raise BenchError(f"VSTOR falls through the static trip {len(passed)} times in window {window}, not once")
    answered = measure.uv_edge(plot, mask, "rise")
    return (answered - float(passed[0])) * 1e6


def model_static_trip(folder, model_trip):
    """Falling trip of the model on a ramp of STATIC_RATE through its 10 V/s trip."""
    return model_ramp(folder, STATIC_RATE, model_trip + STATIC_SPAN, model_trip - STATIC_SPAN,
                      lambda plot: measure.trip_at(plot, 2, "rise"))


def ramp_step(rate):
    """Largest time step of a ramp run, 20 uV of VSTOR, between 20 ns and 5 us."""
    return min(5e-6, max(20e-9, 20e-6 / rate))


def model_ramp(folder, rate, v_start, v_stop, reading):
    t_end = SWEEP_FALL + (v_start - v_stop) / rate + 1e-3
    write_params(folder, params={"rate": rate, "t_fall": SWEEP_FALL, "t_end": t_end, "v_start": v_start, "v_stop": v_stop},
                 control={"t_step": ramp_step(rate), "t_end": t_end})
    run_deck(folder, "model_ramp.spice")
    try:
        plots = measure.read_raw(folder / "model_ramp.raw")
        measure.require_valid(plots)
        return reading(plots[0])
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def model_ramp_delay(folder, rate, static_trip):
    return model_ramp(folder, rate, SWEEP_START, SWEEP_STOP, lambda plot: delay_after(plot, 2, static_trip))


def anchor_record(folder, deck, raw):
    run_deck(folder, deck)
    try:
        plots = measure.read_raw(folder / raw)
        measure.require_valid(plots)
    except measure.MeasureError as error:
        raise BenchError(f"{deck}: {error}") from None
    return plots[0]


def run_sweep(arguments):
    corner = environment()
    folder = prepare(corner)
    parameters, transistors = fit_model(folder, corner)
    model = trip_record(folder, "model_trip.spice", "model_trip.raw")
    figures = model_figures(parameters, transistors, model, corner)

    print("delay sweep: model static trip", flush=True)
    static_trip = model_static_trip(folder, model["trip"])
    figures["model_static_trip"] = static_trip

    # model over the rates, keeping every failure
    failures, rates, delays = [], [], []
    for rate in SWEEP_RATES:
        print(f"delay sweep: model at {rate:g} V/s", flush=True)
        try:
            delays.append(model_ramp_delay(folder, rate, static_trip))
            rates.append(rate)
        except BenchError as error:
            failures.append(f"model at {rate:g} V/s: {error}")
    figures["rate_v_per_s"] = rates
    figures["model_delay_us"] = delays

    # transistors from their 1 V/s trip at 100 V/s, then at 1 V/ms and 10 V/ms
    print("delay sweep: transistor anchors", flush=True)
    try:
        static = anchor_record(folder, "monitor_static.spice", "monitor_static.raw")
        transistor_static = measure.trip_at(static, 2, "rise")
        slow = delay_after(static, 3, transistor_static)
        fast = anchor_record(folder, "monitor_anchors.spice", "monitor_anchors.raw")
        figures["transistor_static_trip"] = transistor_static
        figures["anchor_rate_v_per_s"] = list(ANCHOR_RATES)
        figures["transistor_anchor_delay_us"] = [slow] + [delay_after(fast, window, transistor_static) for window in (2, 3)]
    except (BenchError, measure.MeasureError) as error:
        failures.append(f"transistor anchors: {error}")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the behavioural model at the run's corner and compare its trip.")
    parser.add_argument("mode", choices=("model", "sweep"))
    arguments = parser.parse_args(argv)
    failures = []
    try:
        if arguments.mode == "model":
            figures = run_model(arguments)
        else:
            figures, failures = run_sweep(arguments)
        lines = measure.format_figures(figures)
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"no figure: {error}")
        return 3
    print("\n".join(lines))
    for failure in failures:
        print(f"sweep failure: {failure}")
    return 3 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
