#!/usr/bin/env python3
"""Bench measurements"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

NODE_MIN = -0.1
NODE_MAX = 1.9
VB_MIN = 0.1
LEVEL_MARGIN = 0.1

# expected uv level marked by the deck; any other mark leaves uv free
LOW, HIGH, EDGE = 0.0, 1.0, 0.5
MARK_TOLERANCE = 0.01


class MeasureError(Exception):
    """A record that can't give a figure."""


class Plot:
    def __init__(self, name, vectors, kinds, complex_values):
        self.name = name
        self.vectors = vectors
        self.kinds = kinds
        self.complex = complex_values

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise MeasureError(f"{self.name}: no vector {name}")
        return self.vectors[key]

    def voltages(self):
        return {name: values for name, values in self.vectors.items() if self.kinds[name] == "voltage"}


def _vector_name(word):
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        return word[2:-1]
    return word


def read_raw(path):
    """Every plot of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    lines = path.read_text(errors="replace").split("\n")
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            if lines[index].strip():
                raise MeasureError(f"{path}:{index + 1}: unexpected line {lines[index][:60]!r}")
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith(("Variables:", "Binary:", "Values:")):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: header without variable or point count") from None
        if index >= len(lines) or not lines[index].startswith("Variables:"):
            raise MeasureError(f"{path}: no variable list")
        names, kinds = [], []
        for offset in range(1, count + 1):
            words = lines[index + offset].split()
            if len(words) < 3 or words[0] != str(offset - 1):
                raise MeasureError(f"{path}:{index + offset + 1}: garbled variable line")
            names.append(_vector_name(words[1]))
            kinds.append(words[2])
        index += count + 1
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise MeasureError(f"{path}: only ASCII raw files are read")
        index += 1
        complex_values = "complex" in header.get("Flags", "")
        table = np.zeros((points, count), dtype=complex if complex_values else float)
        for point in range(points):
            for variable in range(count):
                while variable == 0 and index < len(lines) and not lines[index].strip():
                    index += 1
                if index >= len(lines):
                    raise MeasureError(f"{path}: cut short in point {point}")
                words = lines[index].split()
                if variable == 0:
                    if len(words) != 2 or words[0] != str(point):
                        raise MeasureError(f"{path}:{index + 1}: garbled point line")
                    words = words[1:]
                if len(words) != 1:
                    raise MeasureError(f"{path}:{index + 1}: garbled value line")
                try:
                    if complex_values:
                        real, imaginary = words[0].split(",")
                        table[point, variable] = complex(float(real), float(imaginary))
                    else:
                        table[point, variable] = float(words[0])
                except ValueError:
                    raise MeasureError(f"{path}:{index + 1}: unreadable number {words[0]!r}") from None
                index += 1
        if not np.all(np.isfinite(table)):
            raise MeasureError(f"{path}: a value is not finite")
        plots.append(Plot(header.get("Plotname", "plot"), dict(zip(names, table.T)), dict(zip(names, kinds)), complex_values))
    if not plots:
        raise MeasureError(f"{path}: no plot")
    return plots


def crossings(time, values, level, edge):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    above = values > level
    if edge == "rise":
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[steps], values[steps + 1]
    share = (level - before) / (after - before)
    return time[steps] + share * (time[steps + 1] - time[steps])


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def time_mean(time, values, mask):
    """Time-weighted mean of values over the samples that mask selects, which must be one span."""
    chosen = np.nonzero(mask)[0]
    if len(chosen) < 2:
        raise MeasureError("a window holds fewer than two points")
    if np.any(np.diff(chosen) != 1):
        raise MeasureError("a window is not one span")
    span = slice(chosen[0], chosen[-1] + 1)
    duration = time[span][-1] - time[span][0]
    if duration <= 0:
        raise MeasureError("a window has no duration")
    return float(np.trapezoid(values[span], time[span]) / duration)


def marked(marker, value):
    return np.abs(marker - value) < MARK_TOLERANCE


def spans(mask):
    """(first, last) index pairs of each run of True."""
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    return list(zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1))


def span_problem(name, values):
    """A note when a node leaves the physical range, else None."""
    low, high = float(np.min(values)), float(np.max(values))
    if low < NODE_MIN or high > NODE_MAX:
        return f"node {name} spans {low:.3g} to {high:.3g} V"
    return None


def node_problems(plot, skip=("mark_",)):
    """Nodes that leave the physical range anywhere in the record."""
    if plot.complex:
        return []
    found = (span_problem(name, values) for name, values in plot.voltages().items() if not name.startswith(skip))
    return [problem for problem in found if problem]


def bias_problems(plot, vb="ibias", expect="mark_expect"):
    """Settled phases in which the bias node sits below its limit."""
    steady = marked(plot[expect], LOW) | marked(plot[expect], HIGH)
    if not np.any(steady):
        raise MeasureError("the record has no phase with an expected output level")
    weak = steady & (plot[vb] < VB_MIN)
    if np.any(weak):
        return [f"{vb} below {VB_MIN} V at {plot['time'][np.argmax(weak)]:.6g} s"]
    return []


def output_problems(plot, uv="uv", vdd="vdd", expect="mark_expect"):
    """Output levels against the expected ones, and the count of edges where one is due."""
    time, marker, supply, output = plot["time"], plot[expect], plot[vdd], plot[uv]
    problems = []
    wrong_low = marked(marker, LOW) & (output > LEVEL_MARGIN * supply)
    wrong_high = marked(marker, HIGH) & (output < (1 - LEVEL_MARGIN) * supply)
    for wrong, level in ((wrong_low, "low"), (wrong_high, "high")):
        if np.any(wrong):
            problems.append(f"{uv} not {level} at {time[np.argmax(wrong)]:.6g} s")
    for first, last in spans(marked(marker, EDGE)):
        window = slice(first, last + 1)
        half = output[window] - supply[window] / 2
        count = len(crossings(time[window], half, 0.0, "rise")) + len(crossings(time[window], half, 0.0, "fall"))
        if count != 1:
            problems.append(f"{count} edges of {uv} between {time[first]:.6g} and {time[last]:.6g} s, not one")
    return problems


def require_valid(plots):
    """Raise unless every record is physical, biased and in the state that each phase expects."""
    problems = [problem for plot in plots for problem in node_problems(plot)]
    problems += bias_problems(plots[0]) + output_problems(plots[0])
    if problems:
        raise MeasureError("state check failed: " + "; ".join(problems[:4]))


def window_mask(plot, number, marker="mark_window"):
    mask = marked(plot[marker], number)
    if not np.any(mask):
        raise MeasureError(f"no window {number}")
    return mask


def one_crossing(plot, mask, node, level_values, edge):
    """The single crossing of node through level_values inside the window."""
    time = plot["time"][mask]
    found = crossings(time, plot[node][mask] - level_values[mask], 0.0, edge)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {edge} crossings of {node} in a window, not one")
    return float(found[0])


def uv_edge(plot, mask, edge):
    return one_crossing(plot, mask, "uv", plot["vdd"] / 2, edge)


def trip_at(plot, window, edge):
    """VSTOR where uv crosses half VDD inside a window."""
    mask = window_mask(plot, window)
    when = uv_edge(plot, mask, edge)
    return value_at(plot["time"], plot["vstor"], when)


def measure_trip(plots):
    require_valid(plots)
    plot = plots[0]
    falling = trip_at(plot, 1, "rise")
    rising = trip_at(plot, 2, "fall")
    return {"falling_trip": falling, "rising_trip": rising, "hysteresis": (rising - falling) * 1e3}


def measure_supply(plots):
    require_valid(plots)
    plot = plots[0]
    low_supply = trip_at(plot, 1, "rise")
    high_supply = trip_at(plot, 2, "rise")
    return {"trip_low_vdd": low_supply, "trip_high_vdd": high_supply,
            "trip_shift": abs(high_supply - low_supply) * 1e3}


def measure_delay(plots):
    require_valid(plots)
    plot = plots[0]
    static = trip_at(plot, 1, "rise")
    mask = window_mask(plot, 2)
    time = plot["time"][mask]
    passed = crossings(time, plot["vstor"][mask], static, "fall")
    if len(passed) != 1:
        raise MeasureError(f"VSTOR falls through the static trip {len(passed)} times in the fast ramp")
    answered = uv_edge(plot, mask, "rise")
    return {"static_trip": static, "trip_delay": (answered - float(passed[0])) * 1e6}


def measure_offset(plots):
    require_valid(plots)
    plot = plots[0]
    mask = window_mask(plot, 1)
    when = uv_edge(plot, mask, "rise")
    difference = plot["tap"] - plot["ref"]
    return {"input_offset": value_at(plot["time"], difference, when) * 1e3}


def measure_current(plots, states=6):
    require_valid(plots)
    plot = plots[0]
    figures = {"vdd_current": [], "held_vstor": []}
    for number in range(1, states + 1):
        mask = window_mask(plot, number)
        figures["vdd_current"].append(-time_mean(plot["time"], plot["i(vvdd)"], mask) * 1e9)
        figures["held_vstor"].append(time_mean(plot["time"], plot["vstor"], mask))
    first = window_mask(plot, 1)
    figures["divider_current"] = -time_mean(plot["time"], plot["i(vvstor)"], first) * 1e9
    return figures


def measure_pnp(plots, states=5):
    """VSTOR, VDD current and each input side's PNP collector current (nA) in each held state."""
    require_valid(plots)
    plot = plots[0]
    time = plot["time"]
    figures = {"held_vstor": [], "vdd_current": [], "tap_pnp_current": [], "ref_pnp_current": []}
    for number in range(1, states + 1):
        mask = window_mask(plot, number)
        figures["held_vstor"].append(time_mean(time, plot["vstor"], mask))
        figures["vdd_current"].append(-time_mean(time, plot["i(vvdd)"], mask) * 1e9)
        figures["tap_pnp_current"].append(time_mean(time, plot["i(vsubtap)"], mask) * 1e9)
        figures["ref_pnp_current"].append(time_mean(time, plot["i(vsubref)"], mask) * 1e9)
    return figures


def deglitch_delay(plot, window, edge):
    """Time in us from the uv edge to the uvd edge, each through half VDD, inside a window."""
    mask = window_mask(plot, window)
    answered = one_crossing(plot, mask, "uvd", plot["vdd"] / 2, edge)
    return (answered - uv_edge(plot, mask, edge)) * 1e6


def measure_function(plots):
    """1 when uv and uvd are right in every phase with one edge per crossing, and the trips and deglitch times."""
    problems = [problem for plot in plots for problem in node_problems(plot)] + bias_problems(plots[0])
    if problems:
        raise MeasureError("state check failed: " + "; ".join(problems[:4]))
    faults = output_problems(plots[0]) + output_problems(plots[0], uv="uvd", expect="mark_uvd")
    for fault in faults:
        print(f"function fault: {fault}")
    figures = {"works": 0 if faults else 1}

    # read the trips of the 1 V/ms ramps, which mismatch moves while works stays at 1
    if not faults:
        figures["falling_vstor"] = trip_at(plots[0], 1, "rise")
        figures["rising_vstor"] = trip_at(plots[0], 2, "fall")
        figures["deglitch_rise"] = deglitch_delay(plots[0], 1, "rise")
        figures["deglitch_fall"] = deglitch_delay(plots[0], 2, "fall")
    return figures


def edges_through(time, values, level):
    """Every crossing of values through level, in time order, as (time, edge) pairs."""
    found = [(float(when), "rise") for when in crossings(time, values, level, "rise")]
    found += [(float(when), "fall") for when in crossings(time, values, level, "fall")]
    return sorted(found)


def measure_dip(plots):
    """uvd against a 40 us and a 1 ms VSTOR dip: no edge for the short one, one pulse for the long one."""
    require_valid(plots)
    plot = plots[0]
    faults = output_problems(plot, uv="uvd", expect="mark_uvd")
    figures = {}
    for number, name in ((1, "short"), (2, "long")):
        mask = window_mask(plot, number)
        time, half = plot["time"][mask], plot["vdd"][mask] / 2
        uv = edges_through(time, plot["uv"][mask] - half, 0.0)
        uvd = edges_through(time, plot["uvd"][mask] - half, 0.0)
        if [edge for _, edge in uv] != ["rise", "fall"]:
            faults.append(f"{name} dip: uv edges {[edge for _, edge in uv]}, not one pulse")
        elif name == "short":
            figures["uv_high_time"] = (uv[1][0] - uv[0][0]) * 1e6
        expected = [] if name == "short" else ["rise", "fall"]
        if [edge for _, edge in uvd] != expected:
            faults.append(f"{name} dip: uvd edges {[edge for _, edge in uvd]}, not {expected}")
        figures[f"{name}_uvd_edges"] = len(uvd)
        figures[f"{name}_works"] = 0 if any(fault.startswith(name) for fault in faults) else 1
    for fault in faults:
        print(f"dip fault: {fault}")
    if any(not fault.startswith(("short", "long")) for fault in faults):
        figures["short_works"] = figures["long_works"] = 0
    return figures


# nodes across each device that must stay saturated at the trip, high then low (None is ground)
SATURATED = {
    "m1a": ("pair_source", "side1"),
    "m1b": ("pair_source", "side1"),
    "m2a": ("pair_source", "side2"),
    "m2b": ("pair_source", "side2"),
    "m4": ("mirror", None),
    "m6": ("pre", None),
    "m10": ("vdd", "pre"),
    "m12": ("load_source", "gain_out"),
}
LIMITER_SOURCE = "pair_source"
GAIN_OUTPUT = "gain_out"


def measure_headroom(plots):
    """Operating point where the gain-stage output falls through half VDD on the slow ramp."""
    require_valid(plots)
    plot = plots[0]
    time = plot["time"]
    mask = window_mask(plot, 1)
    when = one_crossing(plot, mask, GAIN_OUTPUT, plot["vdd"] / 2, "fall")

    def node(name):
        return 0.0 if name is None else value_at(time, plot[name], when)

    drops = {device: node(high) - node(low) for device, (high, low) in SATURATED.items()}
    figures = {"vb": node("ibias"), "headroom": min(drops.values()),
               "limiter_drop": node("vdd") - node(LIMITER_SOURCE)}
    figures.update({f"vds_{device}": drop for device, drop in drops.items()})
    return figures


POWERED = 0.5
POWERED_RANGE = (0.3, 0.66)


def powered_level(plot):
    """The VDD that a run marks as the one from which uv must not read a good rail."""
    levels = plot["mark_powered"]
    level = float(levels[0])
    if np.any(np.abs(levels - level) > MARK_TOLERANCE):
        raise MeasureError(f"{plot.name}: the powered mark moves within the run")
    if not POWERED_RANGE[0] <= level <= POWERED_RANGE[1]:
        raise MeasureError(f"{plot.name}: powered mark at {level:.3g} V")
    return level


def startup_faults(plot, output="uv"):
    """Samples of one power-up run where an output reads a good rail below the trip, or is not low where due."""
    time, marker, supply, values = plot["time"], plot["mark_expect"], plot["vdd"], plot[output]
    settled = marked(marker, LOW)
    weak = settled & (plot["ibias"] < VB_MIN)
    if np.any(weak):
        raise MeasureError(f"state check failed: ibias below {VB_MIN} V at {time[np.argmax(weak)]:.6g} s")
    faults = []
    level = powered_level(plot)
    good_rail = marked(marker, HIGH) & (supply >= level) & (values < supply / 2)
    if np.any(good_rail):
        when = np.argmax(good_rail)
        faults.append(f"{output} reads a good rail at {time[when]:.6g} s, VDD {supply[when]:.3f} V")
    not_low = settled & (values > LEVEL_MARGIN * supply)
    if np.any(not_low):
        faults.append(f"{output} not low at {time[np.argmax(not_low)]:.6g} s")
    return faults


def good_rail_vdd(plot):
    """Highest VDD at which uv reads a good rail where it is due high, 0 when it never does."""
    due = marked(plot["mark_expect"], HIGH)
    good = due & (plot["uv"] < plot["vdd"] / 2)
    return float(np.max(plot["vdd"][good])) if np.any(good) else 0.0


def startup_time(plot):
    """Time from VDD passing 0.5 V to uv last falling through half VDD, in the first window."""
    time, supply, output = plot["time"], plot["vdd"], plot["uv"]
    mask = window_mask(plot, 1)
    powered = crossings(time[mask], supply[mask], POWERED, "rise")
    if len(powered) != 1:
        raise MeasureError(f"VDD passes {POWERED} V {len(powered)} times in the power-up window, not once")
    start = float(powered[0])
    span = mask & (time >= start)
    held = np.nonzero(span & (output >= supply / 2))[0]
    if len(held) == 0:
        return 0.0
    index = held[-1]
    if index == np.nonzero(span)[0][-1]:
        raise MeasureError("uv never reads good in the power-up window")
    pair = slice(index, index + 2)
    released = crossings(time[pair], output[pair] - supply[pair] / 2, 0.0, "fall")
    return (float(released[0]) - start) * 1e6


STARTUP_RUNS = ("VSTOR 1.8 V", "VSTOR 1.15 V", "VSTOR 0 V", "dropout at VSTOR 1.0 V",
                "power-up 0.4 ms after VDD off at VSTOR 1.15 V", "power-up 0.1 ms after VDD off at VSTOR 1.0 V",
                "10 ms ramp at VSTOR 1.35 V", "100 us ramp at VSTOR 1.10 V", "100 us ramp at VSTOR 1.19 V",
                "1 ms ramp at VSTOR 1.10 V", "10 ms ramp at VSTOR 1.19 V", "1 ms dropout at VSTOR 1.19 V",
                "1 us dropout at VSTOR 1.10 V")


def measure_startup(plots):
    """works and uvd_works, 1 when uv and uvd are right in every power-up run; startup_time from the first run, valid_vdd over the runs below the trip."""
    runs = len(STARTUP_RUNS)
    if len(plots) != 2 * runs:
        raise MeasureError(f"the startup record holds {len(plots)} plots, not {2 * runs}")
    problems = [problem for plot in plots for problem in node_problems(plot)]
    if problems:
        raise MeasureError("state check failed: " + "; ".join(problems[:4]))
    records = plots[:runs]
    for plot in records:
        if not (np.any(marked(plot["mark_expect"], LOW)) or np.any(marked(plot["mark_expect"], HIGH))):
            raise MeasureError(f"{plot.name}: no phase with an expected output level")
    figures = {"startup_time": startup_time(records[0])}
    for output, figure in (("uv", "works"), ("uvd", "uvd_works")):
        faults = [f"{name}: {fault}" for plot, name in zip(records, STARTUP_RUNS) for fault in startup_faults(plot, output)]
        for fault in faults:
            print(f"startup fault, {fault}")
        figures[figure] = 0 if faults else 1
    figures["valid_vdd"] = max(good_rail_vdd(plot) for plot in records)
    return figures


def measure_alpha(plots):
    """Square root of the product of the far-to-near swing ratios, each side driven in turn."""
    if len(plots) != 3:
        raise MeasureError(f"the alpha record holds {len(plots)} plots, not an operating point and two AC runs")
    operating, first, second = plots
    problems = node_problems(operating)
    if operating["ibias"][0] < VB_MIN:
        problems.append(f"ibias at {operating['ibias'][0]:.3g} V")
    if problems:
        raise MeasureError("state check failed: " + "; ".join(problems[:4]))
    ratios = []
    for plot, near, far in ((first, "side1", "side2"), (second, "side2", "side1")):
        if not plot.complex:
            raise MeasureError(f"{plot.name} is not an AC record")
        near_swing, far_swing = abs(plot[near][0]), abs(plot[far][0])
        if near_swing == 0:
            raise MeasureError(f"{near} does not move")
        ratios.append(far_swing / near_swing)
    return {"alpha": math.sqrt(ratios[0] * ratios[1]), "alpha_side1": ratios[0], "alpha_side2": ratios[1]}


def measure_divider(plots, vdd_min=0.4, vstor_min=1.0):
    """Tap ratio with uv low and high, and its error in percent from 1/3 and 17/53."""
    if len(plots) != 1:
        raise MeasureError(f"the divider record holds {len(plots)} plots, not one")
    plot = plots[0]
    problems = node_problems(plot)
    figures = {}
    for number, state, target in ((1, "low", 1 / 3), (2, "high", 17 / 53)):
        mask = window_mask(plot, number)
        uv = time_mean(plot["time"], plot["uv"], mask)
        vstor = time_mean(plot["time"], plot["vstor"], mask)
        if (uv > 0.1 * vdd_min) if state == "low" else (uv < vdd_min):
            problems.append(f"uv at {uv:.3g} V in the {state} window")
        if vstor < vstor_min:
            problems.append(f"vstor at {vstor:.3g} V in the {state} window")
        ratio = time_mean(plot["time"], plot["tap"], mask) / vstor
        figures[f"tap_ratio_{state}"] = ratio
        figures[f"tap_error_{state}"] = 100 * (ratio / target - 1)
    if problems:
        raise MeasureError("state check failed: " + "; ".join(problems[:4]))
    return figures


def ripple_run(plot, output="uv", half="half_supply"):
    """Faults of a ripple run and the output's edges through the DC half supply, by window."""
    time, marker, values, middle = plot["time"], plot["mark_expect"], plot[output], plot[half]
    faults = []
    wrong_low = marked(marker, LOW) & (values > 2 * LEVEL_MARGIN * middle)
    wrong_high = marked(marker, HIGH) & (values < 2 * (1 - LEVEL_MARGIN) * middle)
    for wrong, level in ((wrong_low, "low"), (wrong_high, "high")):
        if np.any(wrong):
            faults.append(f"{output} not {level} at {time[np.argmax(wrong)]:.6g} s")

    # count edges in each one-edge span, named by its window number
    edges = {}
    for first, last in spans(marked(marker, EDGE)):
        window = slice(first, last + 1)
        number = int(round(float(np.median(plot["mark_window"][window]))))
        if number < 1 or number in edges:
            raise MeasureError(f"one-edge span at {time[first]:.6g} s has no window of its own")
        found = [when for when, _ in edges_through(time[window], values[window] - middle[window], 0.0)]
        edges[number] = found
        if len(found) != 1:
            faults.append(f"{output} window {number}: {len(found)} edges")
    if sorted(edges) != [1, 2]:
        raise MeasureError(f"windows {sorted(edges)}, not 1 and 2")
    return faults, edges


def measure_ripple(plots):
    """1 when the ripple run has one uv and one uvd edge in each window and right levels elsewhere."""
    if len(plots) != 2:
        raise MeasureError(f"{len(plots)} records, not the ripple run and its nodes")
    plot = plots[0]
    problems = node_problems(plot) + node_problems(plots[1]) + bias_problems(plot)
    if problems:
        raise MeasureError("state check failed: " + "; ".join(problems[:4]))

    faults, edges = ripple_run(plot)
    deglitched_faults, deglitched = ripple_run(plot, "uvd")
    for fault in faults + deglitched_faults:
        print(f"ripple fault: {fault}")
    figures = {"works": 0 if faults or deglitched_faults else 1,
               "falling_edges": len(edges[1]), "rising_edges": len(edges[2]),
               "most_edges": max(len(edges[1]), len(edges[2])),
               "uvd_most_edges": max(len(deglitched[1]), len(deglitched[2]))}

    # read the DC ramp, without its ripple, at the first edge of each window
    if len(edges[1]) and len(edges[2]):
        figures["falling_vstor"] = value_at(plot["time"], plot["vstor_ramp"], edges[1][0])
        figures["rising_vstor"] = value_at(plot["time"], plot["vstor_ramp"], edges[2][0])
    return figures


# deglitch windows: (window, edge that starts the count, its direction, uvd direction, figure)
DEGLITCH_EDGES = ((1, "hold", "fall", "fall", "release_fall"),
                  (2, "uv", "rise", "rise", "deglitch_rise"),
                  (3, "uv", "fall", "fall", "deglitch_fall"))
DEGLITCH_LOW_WINDOWS = (4, 5)
DEGLITCH_HIGH_WINDOW = 6


def only_crossing(plot, mask, node, edge):
    """Time of the single crossing of node through half VDD in the window, which must go the given way."""
    found = edges_through(plot["time"][mask], plot[node][mask] - plot["vdd"][mask] / 2, 0.0)
    ways = [way for _, way in found]
    if ways != [edge]:
        raise MeasureError(f"{node} makes {ways.count('rise')} rising and {ways.count('fall')} falling edges "
                           f"in a window, not one {edge}")
    return found[0][0]


def held_level(plot, mask, node, level):
    """Raise unless node stays within the level margin of its rail over the window."""
    values, supply = plot[node][mask], plot["vdd"][mask]
    wrong = values > LEVEL_MARGIN * supply if level == "low" else values < (1 - LEVEL_MARGIN) * supply
    if np.any(wrong):
        raise MeasureError(f"{node} not {level} at {plot['time'][mask][np.argmax(wrong)]:.6g} s")


def measure_deglitch(plots):
    """Delays from each counted edge to the uvd edge (us), the highest dg with uv low (V), and the block current (nA)."""
    if len(plots) != 2:
        raise MeasureError(f"the deglitch records hold {len(plots)} plots, not the run and its nodes")
    problems = [problem for plot in plots for problem in node_problems(plot)]
    plot = plots[0]
    problems += bias_problems(plot, vb="vb") + output_problems(plot, uv="uvd")
    if problems:
        raise MeasureError("state check failed: " + "; ".join(problems[:4]))
    time = plot["time"]
    figures = {}

    # delay of each uvd edge after the edge that started its count
    for window, start, start_edge, edge, name in DEGLITCH_EDGES:
        mask = window_mask(plot, window)
        started = only_crossing(plot, mask, start, start_edge)
        answered = only_crossing(plot, mask, "uvd", edge)
        if answered <= started:
            raise MeasureError(f"uvd moves before {start} in window {window}")
        figures[name] = (answered - started) * 1e6

    # settled states, uv low and then high
    low_masks = [window_mask(plot, window) for window in DEGLITCH_LOW_WINDOWS]
    high_mask = window_mask(plot, DEGLITCH_HIGH_WINDOW)
    for mask in low_masks:
        held_level(plot, mask, "uv", "low")
    held_level(plot, high_mask, "uv", "high")
    figures["dg_low"] = max(float(np.max(plot["dg"][mask])) for mask in low_masks)
    figures["current_uv_low"] = time_mean(time, plot["i(vdut)"], low_masks[-1]) * 1e9
    figures["current_uv_high"] = time_mean(time, plot["i(vdut)"], high_mask) * 1e9
    return figures


MEASURES = {
    "trip": (measure_trip, ["trip.raw", "trip_nodes.raw"]),
    "supply": (measure_supply, ["supply.raw", "supply_nodes.raw"]),
    "delay": (measure_delay, ["delay.raw", "delay_nodes.raw"]),
    "offset": (measure_offset, ["offset.raw", "offset_nodes.raw"]),
    "current": (measure_current, ["current.raw", "current_nodes.raw"]),
    "pnp": (measure_pnp, ["pnp.raw", "pnp_nodes.raw"]),
    "function": (measure_function, ["function.raw", "function_nodes.raw"]),
    "dip": (measure_dip, ["dip.raw", "dip_nodes.raw"]),
    "startup": (measure_startup, ["startup.raw", "startup_nodes.raw"]),
    "headroom": (measure_headroom, ["headroom.raw", "headroom_nodes.raw"]),
    "divider": (measure_divider, ["divider_ratio.raw"]),
    "alpha": (measure_alpha, ["alpha_op.raw", "alpha_side1.raw", "alpha_side2.raw"]),
    "ripple": (measure_ripple, ["ripple.raw", "ripple_nodes.raw"]),
    "deglitch": (measure_deglitch, ["deglitch_block.raw", "deglitch_block_nodes.raw"]),
}


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        for one in value if isinstance(value, list) else [value]:
            if not math.isfinite(one):
                raise MeasureError(f"{name} is not finite")
            lines.append(f"{name} = {one:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its raw records.")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the raw records")
    arguments = parser.parse_args(argv)
    measure, files = MEASURES[arguments.bench]
    print(f"measuring {arguments.bench} in {arguments.dir}")
    try:
        plots = [plot for name in files for plot in read_raw(Path(arguments.dir) / name)]
        lines = format_figures(measure(plots))
    except MeasureError as error:
        print(f"no figure: {error}")
        return 3
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
