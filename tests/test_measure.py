"""Bench measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

VDD = 0.6


def write_raw(path, vectors, plotname="Transient Analysis", kinds=None):
    """Write an ngspice ASCII raw file with the time (or frequency) vector first."""
    names = list(vectors)
    complex_values = any(np.iscomplexobj(values) for values in vectors.values())
    points = len(vectors[names[0]])
    lines = ["Title: test record", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_values else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = (kinds or {}).get(name, "time" if name == "time" else "frequency" if name == "frequency"
                                 else "current" if name.startswith("i(") else "voltage")
        shown = name if name in ("time", "frequency") or name.startswith("i(") else f"v({name})"
        lines.append(f"\t{index}\t{shown}\t{kind}")
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = vectors[name][point]
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{float(value):.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    mode = "a" if Path(path).exists() else "w"
    with open(path, mode) as stream:
        stream.write("\n".join(lines) + "\n")


def step_record(time, vstor, edges, expect, window, supply=VDD, extra=None):
    """A record whose uv switches (sharply) at the given times: [(time, level)]."""
    uv = np.zeros_like(time)
    for when, level in edges:
        uv = np.where(time >= when, level * supply, uv)
    vectors = {"time": time, "vstor": vstor, "vdd": np.full_like(time, supply) if np.isscalar(supply) else supply,
               "uv": uv, "ibias": np.full_like(time, 0.25), "mark_expect": expect, "mark_window": window}
    vectors.update(extra or {})
    return vectors


def trip_vectors(falling=1.2, rising=1.25):
    """Falling ramp 1.28 to 1.12 in window 1, rising to 1.33 in window 2, 10 V/s."""
    time = np.linspace(0, 40e-3, 16001)
    vstor = np.interp(time, [0, 2e-3, 18e-3, 19e-3, 40e-3], [1.28, 1.28, 1.12, 1.12, 1.33])
    fall_time = 2e-3 + (1.28 - falling) / 10
    rise_time = 19e-3 + (rising - 1.12) / 10
    expect = np.interp(time, [0, 2e-3, 2e-3 + 1e-9, 18e-3, 18e-3 + 1e-9, 19e-3, 19e-3 + 1e-9, 40e-3],
                       [0, 0, 0.5, 0.5, 1, 1, 0.5, 0.5])
    window = np.interp(time, [0, 2e-3, 2e-3 + 1e-9, 18e-3, 18e-3 + 1e-9, 19e-3, 19e-3 + 1e-9, 40e-3],
                       [0, 0, 1, 1, 0, 0, 2, 2])
    return step_record(time, vstor, [(fall_time, 1), (rise_time, 0)], expect, window)


def printed_figures(output):
    figures = {}
    for line in output.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return figures


def run_bench(tmp_path, bench, vectors_list, capsys):
    measure_files = measure.MEASURES[bench][1]
    for name, vectors in zip(measure_files, vectors_list):
        write_raw(tmp_path / name, vectors)
    code = measure.main([bench, "--dir", str(tmp_path)])
    output = capsys.readouterr().out
    return code, printed_figures(output), output


def nodes_of(vectors):
    return {name: vectors[name] for name in ("time", "vstor", "vdd", "uv", "ibias")}


def test_crossings_rise_and_fall_are_distinct():
    print("crossings of a triangle")
    time = np.linspace(0, 2, 2001)
    values = np.interp(time, [0, 1, 2], [0, 1, 0])
    assert measure.crossings(time, values, 0.25, "rise") == pytest.approx([0.25], abs=1e-9)
    assert measure.crossings(time, values, 0.25, "fall") == pytest.approx([1.75], abs=1e-9)


def test_time_mean_weights_uneven_steps():
    print("time-weighted mean on an uneven grid")
    time = np.array([0.0, 0.1, 0.2, 1.5, 2.0])
    values = time.copy()
    assert measure.time_mean(time, values, np.ones(5, bool)) == pytest.approx(1.0)
    assert measure.time_mean(time, values, time >= 0.2) == pytest.approx(1.1)


def test_time_mean_refuses_split_window():
    with pytest.raises(measure.MeasureError):
        measure.time_mean(np.arange(5.0), np.ones(5), np.array([1, 1, 0, 1, 1], bool))


def test_trip_known_answer(tmp_path, capsys):
    print("trip from a record with known edges")
    vectors = trip_vectors(1.2, 1.25)
    code, figures, _ = run_bench(tmp_path, "trip", [vectors, nodes_of(vectors)], capsys)
    assert code == 0
    assert figures["falling_trip"][0] == pytest.approx(1.2, abs=2e-4)
    assert figures["rising_trip"][0] == pytest.approx(1.25, abs=2e-4)
    assert figures["hysteresis"][0] == pytest.approx(50, abs=0.4)


def test_trip_without_edge_gives_no_figure(tmp_path, capsys):
    vectors = trip_vectors(1.2, 1.25)
    vectors["uv"] = np.zeros_like(vectors["time"])
    code, figures, output = run_bench(tmp_path, "trip", [vectors, nodes_of(vectors)], capsys)
    assert code != 0 and not figures
    assert "not high" in output


def test_unphysical_node_gives_no_figure(tmp_path, capsys):
    print("a divider node at hundreds of volts")
    vectors = trip_vectors()
    nodes = nodes_of(vectors)
    nodes["xdut.xdiv.n7"] = np.full_like(vectors["time"], 312.0)
    code, figures, output = run_bench(tmp_path, "trip", [vectors, nodes], capsys)
    assert code != 0 and not figures
    assert "xdut.xdiv.n7" in output


def test_low_bias_gives_no_figure(tmp_path, capsys):
    vectors = trip_vectors()
    vectors["ibias"] = np.full_like(vectors["time"], 0.05)
    code, figures, output = run_bench(tmp_path, "trip", [vectors, nodes_of(vectors)], capsys)
    assert code != 0 and not figures
    assert "ibias below" in output


@pytest.mark.parametrize("low, high", [(1.195, 1.199), (1.199, 1.195)])
def test_supply_shift_is_absolute_in_both_orders(tmp_path, capsys, low, high):
    print(f"supply shift with trips {low} and {high}")
    time = np.linspace(0, 40e-3, 16001)
    vstor = np.interp(time, [0, 2e-3, 18e-3, 19e-3, 21e-3, 37e-3, 40e-3], [1.28, 1.28, 1.12, 1.8, 1.28, 1.12, 1.12])
    supply = np.where(time < 19.5e-3, 0.54, 0.66)
    first = 2e-3 + (1.28 - low) / 10
    second = 21e-3 + (1.28 - high) / 10
    expect = np.interp(time, [0, 2e-3, 2e-3 + 1e-9, 18e-3, 18e-3 + 1e-9, 18.5e-3, 18.5e-3 + 1e-9, 19.4e-3, 19.4e-3 + 1e-9,
                              21e-3, 21e-3 + 1e-9, 37e-3, 37e-3 + 1e-9, 40e-3],
                       [0, 0, 0.5, 0.5, 1, 1, 0.5, 0.5, 0, 0, 0.5, 0.5, 1, 1])
    window = np.interp(time, [0, 2e-3, 2e-3 + 1e-9, 18e-3, 18e-3 + 1e-9, 21e-3, 21e-3 + 1e-9, 37e-3, 37e-3 + 1e-9, 40e-3],
                       [0, 0, 1, 1, 0, 0, 2, 2, 0, 0])
    vectors = step_record(time, vstor, [(first, 1), (18.7e-3, 0), (second, 1)], expect, window, supply=supply)
    code, figures, _ = run_bench(tmp_path, "supply", [vectors, nodes_of(vectors)], capsys)
    assert code == 0
    assert figures["trip_shift"][0] == pytest.approx(4.0, abs=0.05)


def test_delay_known_answer(tmp_path, capsys):
    print("delay of 30 us after the static trip")
    time = np.linspace(0, 22e-3, 44001)
    vstor = np.interp(time, [0, 2e-3, 18e-3, 18.5e-3, 19.18e-3, 20.5e-3, 21.3e-3, 22e-3],
                      [1.28, 1.28, 1.12, 1.12, 1.8, 1.8, 1.0, 1.0])
    static = 1.2
    slow = 2e-3 + (1.28 - static) / 10
    fast = 20.5e-3 + (1.8 - static) / 1000 + 30e-6
    expect = np.interp(time, [0, 2e-3, 2e-3 + 1e-9, 18e-3, 18e-3 + 1e-9, 18.5e-3, 18.5e-3 + 1e-9, 19.4e-3, 19.4e-3 + 1e-9,
                              20.5e-3, 20.5e-3 + 1e-9, 21.5e-3, 21.5e-3 + 1e-9, 22e-3],
                       [0, 0, 0.5, 0.5, 1, 1, 0.5, 0.5, 0, 0, 0.5, 0.5, 1, 1])
    window = np.interp(time, [0, 2e-3, 2e-3 + 1e-9, 18e-3, 18e-3 + 1e-9, 20.5e-3, 20.5e-3 + 1e-9, 21.5e-3, 21.5e-3 + 1e-9, 22e-3],
                       [0, 0, 1, 1, 0, 0, 2, 2, 0, 0])
    vectors = step_record(time, vstor, [(slow, 1), (18.7e-3, 0), (fast, 1)], expect, window)
    code, figures, _ = run_bench(tmp_path, "delay", [vectors, nodes_of(vectors)], capsys)
    assert code == 0
    assert figures["trip_delay"][0] == pytest.approx(30, abs=1)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_offset_sign(tmp_path, capsys, offset):
    print(f"offset of {offset * 1e3:+.0f} mV")
    time = np.linspace(0, 20e-3, 8001)
    tap = np.interp(time, [0, 2e-3, 18e-3, 20e-3], [0.44, 0.44, 0.36, 0.36])
    ref = np.full_like(time, 0.4)
    when = 2e-3 + (0.44 - (0.4 + offset)) / 5
    expect = np.interp(time, [0, 2e-3, 2e-3 + 1e-9, 18e-3, 18e-3 + 1e-9, 20e-3], [0, 0, 0.5, 0.5, 1, 1])
    window = np.interp(time, [0, 2e-3, 2e-3 + 1e-9, 18e-3, 18e-3 + 1e-9, 20e-3], [0, 0, 1, 1, 0, 0])
    vectors = step_record(time, tap, [(when, 1)], expect, window, extra={"tap": tap, "ref": ref})
    code, figures, _ = run_bench(tmp_path, "offset", [vectors, nodes_of(vectors)], capsys)
    assert code == 0
    assert figures["input_offset"][0] == pytest.approx(offset * 1e3, abs=0.05)


def test_current_known_answer(tmp_path, capsys):
    print("six held states with known currents")
    time = np.linspace(0, 12.5e-3, 2501)
    window = np.zeros_like(time)
    for number, start in enumerate([1.5e-3, 4e-3, 6e-3, 8e-3, 10e-3, 12e-3], start=1):
        window[(time >= start) & (time <= start + 0.5e-3)] = number
    levels = [80e-9, 70e-9, 95e-9, 60e-9, 50e-9, 40e-9]
    supply_current = np.zeros_like(time)
    for number, level in enumerate(levels, start=1):
        supply_current[window == number] = -level
    divider = np.where(window == 1, -40e-9, -10e-9)
    expect = np.where(time < 0.5e-3, 0.25, np.where(time < 4.5e-3, 0, np.where(time < 5.5e-3, 0.5, 1)))
    uv_edges = [(4.6e-3, 1)]
    vectors = step_record(time, np.full_like(time, 1.0), uv_edges, expect, window,
                          extra={"i(vvdd)": supply_current, "i(vvstor)": divider})
    code, figures, _ = run_bench(tmp_path, "current", [vectors, nodes_of(vectors)], capsys)
    assert code == 0
    assert figures["vdd_current"] == pytest.approx([80, 70, 95, 60, 50, 40], abs=0.01)
    assert figures["divider_current"][0] == pytest.approx(40, abs=0.01)


def pnp_vectors(uv_low_at_end=False):
    """Five held states, VSTOR 1.8 V above the trip and the rest below, with distinct currents."""
    time = np.linspace(0, 11.5e-3, 2301)
    starts = [2.5e-3, 5e-3, 7e-3, 9e-3, 11e-3]
    window = np.zeros_like(time)
    for number, start in enumerate(starts, start=1):
        window[(time >= start - 1e-3) & (time <= start - 0.5e-3)] = number
    vstor = np.interp(time, [0, 3e-3, 3.65e-3, 5.5e-3, 5.85e-3, 7.5e-3, 7.9e-3, 9.5e-3, 9.9e-3],
                      [1.8, 1.8, 1.15, 1.15, 0.8, 0.8, 0.4, 0.4, 0])
    supply = np.zeros_like(time)
    tap_collector = np.zeros_like(time)
    ref_collector = np.zeros_like(time)
    for number, (vdd_nA, tap_nA, ref_nA) in enumerate([(31, -0.001, -0.002), (62, 0.5, 0.01), (69, 2, 0.02),
                                                       (76, 4, 0.03), (78, 8, 0.04)], start=1):
        supply[window == number] = -vdd_nA * 1e-9
        tap_collector[window == number] = tap_nA * 1e-9
        ref_collector[window == number] = ref_nA * 1e-9
    expect = np.where(time < 1.5e-3, 0.25, np.where(time < 3e-3, 0, np.where(time < 4.5e-3, 0.5, 1)))
    edges = [(3.6e-3, 1)] + ([(11e-3, 0)] if uv_low_at_end else [])
    return step_record(time, vstor, edges, expect, window,
                       extra={"i(vvdd)": supply, "i(vsubtap)": tap_collector, "i(vsubref)": ref_collector})


def test_pnp_known_answer(tmp_path, capsys):
    print("five held states with known VDD and collector currents, tap side larger than ref side")
    vectors = pnp_vectors()
    code, figures, _ = run_bench(tmp_path, "pnp", [vectors, nodes_of(vectors)], capsys)
    assert code == 0
    assert figures["held_vstor"] == pytest.approx([1.8, 1.15, 0.8, 0.4, 0.0], abs=1e-6)
    assert figures["vdd_current"] == pytest.approx([31, 62, 69, 76, 78], abs=0.01)
    assert figures["tap_pnp_current"] == pytest.approx([-0.001, 0.5, 2, 4, 8], abs=1e-6)
    assert figures["ref_pnp_current"] == pytest.approx([-0.002, 0.01, 0.02, 0.03, 0.04], abs=1e-6)


def test_pnp_wrong_level_gives_no_figure(tmp_path, capsys):
    print("uv falls back low at VSTOR 0 V, a collapsed rail read as good")
    vectors = pnp_vectors(uv_low_at_end=True)
    code, figures, output = run_bench(tmp_path, "pnp", [vectors, nodes_of(vectors)], capsys)
    assert code == 3 and not figures
    assert "uv not high" in output


def test_pnp_missing_window_fails(tmp_path, capsys):
    print("record without its fifth window")
    vectors = pnp_vectors()
    vectors["mark_window"] = np.where(vectors["mark_window"] == 5, 0, vectors["mark_window"])
    code, figures, output = run_bench(tmp_path, "pnp", [vectors, nodes_of(vectors)], capsys)
    assert code == 3 and not figures
    assert "no window 5" in output


def test_pnp_missing_probe_fails(tmp_path, capsys):
    print("record without the ref-side collector probe")
    vectors = pnp_vectors()
    del vectors["i(vsubref)"]
    code, figures, output = run_bench(tmp_path, "pnp", [vectors, nodes_of(vectors)], capsys)
    assert code == 3 and not figures
    assert "no vector i(vsubref)" in output


def function_vectors(extra_edge=False, deglitch_rise=130e-6, deglitch_fall=130e-6):
    time = np.linspace(0, 8.2e-3, 8201)
    marks = [(0, 0.25), (0.5e-3, 0), (1e-3, 0.25), (1.8e-3, 1), (2.3e-3, 0.5), (3.1e-3, 0), (3.6e-3, 0.5),
             (5.4e-3, 1), (5.9e-3, 0.5), (7.7e-3, 0)]
    expect = np.zeros_like(time)
    for when, level in marks:
        expect[time >= when] = level
    edges = [(1.35e-3, 1), (2.55e-3, 0), (4.24e-3, 1), (7.15e-3, 0)]
    if extra_edge:
        edges = sorted(edges + [(4.30e-3, 0), (4.35e-3, 1)])
    vstor = np.interp(time, [0, 3.6e-3, 5.4e-3, 5.9e-3, 7.7e-3, 8.2e-3], [1.8, 1.8, 0, 0, 1.8, 1.8])
    window = np.zeros_like(time)
    window[(time >= 3.6e-3) & (time < 5.4e-3)] = 1
    window[(time >= 5.9e-3) & (time < 7.7e-3)] = 2
    vectors = step_record(time, vstor, edges, expect, window)
    deglitched = [(1.35e-3, 1), (2.55e-3 + deglitch_fall, 0), (4.24e-3 + deglitch_rise, 1), (7.15e-3 + deglitch_fall, 0)]
    vectors["uvd"] = step_record(time, vstor, deglitched, expect, window)["uv"]
    vectors["mark_uvd"] = expect.copy()
    return vectors


def test_function_passes_clean_record(tmp_path, capsys):
    print("function record with one edge per crossing, uv rising at VSTOR 1.16 V and falling at 1.25 V")
    vectors = function_vectors()
    code, figures, _ = run_bench(tmp_path, "function", [vectors, nodes_of(vectors)], capsys)
    assert code == 0 and figures["works"] == [1]
    assert figures["falling_vstor"][0] == pytest.approx(1.16, abs=2e-3)
    assert figures["rising_vstor"][0] == pytest.approx(1.25, abs=2e-3)


@pytest.mark.parametrize("falling, rising", [(1.10, 1.30), (1.30, 1.10)])
def test_function_trips_follow_their_edges(tmp_path, capsys, falling, rising):
    print(f"function record with uv rising at VSTOR {falling} V and falling at {rising} V")
    vectors = function_vectors()
    time = vectors["time"]
    uv = np.zeros_like(time)
    for when, level in [(1.35e-3, 1), (2.55e-3, 0), (3.6e-3 + (1.8 - falling) / 1e3, 1), (5.9e-3 + rising / 1e3, 0)]:
        uv = np.where(time >= when, level * VDD, uv)
    vectors["uv"] = uv
    code, figures, _ = run_bench(tmp_path, "function", [vectors, nodes_of(vectors)], capsys)
    assert code == 0 and figures["works"] == [1]
    assert figures["falling_vstor"][0] == pytest.approx(falling, abs=2e-3)
    assert figures["rising_vstor"][0] == pytest.approx(rising, abs=2e-3)


def test_function_without_windows_fails(tmp_path, capsys):
    vectors = function_vectors()
    vectors["mark_window"] = np.zeros_like(vectors["time"])
    code, figures, output = run_bench(tmp_path, "function", [vectors, nodes_of(vectors)], capsys)
    assert code != 0 and not figures
    assert "no window 1" in output


def test_function_counts_a_glitch(tmp_path, capsys):
    print("function record with a glitch after the falling trip")
    vectors = function_vectors(extra_edge=True)
    code, figures, output = run_bench(tmp_path, "function", [vectors, nodes_of(vectors)], capsys)
    assert code == 0 and figures["works"] == [0]
    assert "falling_vstor" not in figures
    assert "3 edges" in output


@pytest.mark.parametrize("first, second", [(0.7, 0.8), (0.8, 0.7)])
def test_alpha_known_answer(tmp_path, capsys, first, second):
    print(f"alpha from swing ratios {first} and {second}")
    operating = {"ibias": np.array([0.25]), "uv": np.array([0.3]), "xdut.xpre.n1": np.array([0.3])}
    frequency = np.array([1.0])
    side1 = {"frequency": frequency, "side1": np.array([2e-3 + 0j]), "side2": np.array([-first * 2e-3 + 0j])}
    side2 = {"frequency": frequency, "side1": np.array([-second * 3e-3 + 0j]), "side2": np.array([3e-3 + 0j])}
    code, figures, _ = run_bench(tmp_path, "alpha", [operating, side1, side2], capsys)
    assert code == 0
    assert figures["alpha"][0] == pytest.approx(math.sqrt(first * second), rel=1e-6)


def test_missing_file_fails(tmp_path, capsys):
    code = measure.main(["trip", "--dir", str(tmp_path)])
    assert code != 0
    assert "no raw file" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["cut", "number", "variable"])
def test_garbled_raw_fails(tmp_path, damage):
    print(f"raw file damaged by {damage}")
    vectors = trip_vectors()
    write_raw(tmp_path / "trip.raw", vectors)
    text = (tmp_path / "trip.raw").read_text()
    if damage == "cut":
        text = text[: len(text) // 2]
    elif damage == "number":
        text = text.replace("1.280000000000000e+00", "1.28.0", 1)
    else:
        text = text.replace("\t1\tv(vstor)\tvoltage", "\t1\tvoltage", 1)
    (tmp_path / "trip.raw").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "trip.raw")


def test_missing_vector_fails(tmp_path, capsys):
    vectors = trip_vectors()
    del vectors["mark_window"]
    code, figures, output = run_bench(tmp_path, "trip", [vectors, nodes_of(vectors)], capsys)
    assert code != 0 and not figures
    assert "no vector mark_window" in output


def test_alpha_refuses_low_bias(tmp_path, capsys):
    print("alpha record with vb below its limit")
    operating = {"ibias": np.array([0.05]), "uv": np.array([0.3])}
    frequency = np.array([1.0])
    side = {"frequency": frequency, "side1": np.array([1e-3 + 0j]), "side2": np.array([-0.7e-3 + 0j])}
    code, figures, output = run_bench(tmp_path, "alpha", [operating, side, side], capsys)
    assert code != 0 and not figures
    assert "ibias at 0.05" in output


def test_alpha_refuses_transient_record(tmp_path, capsys):
    operating = {"ibias": np.array([0.25])}
    transient = {"time": np.array([0.0, 1.0]), "side1": np.array([1.0, 1.0]), "side2": np.array([0.5, 0.5])}
    code, figures, output = run_bench(tmp_path, "alpha", [operating, transient, transient], capsys)
    assert code != 0 and not figures
    assert "not an AC record" in output


HEADROOM_NODES = {"source": "pair_source", "side1": "side1", "side2": "side2", "mirror": "mirror",
                  "pre": "pre", "load_source": "load_source", "out": "gain_out"}


def headroom_vectors(levels, crossing=10e-3):
    """Trip-bench record whose gain output falls through VDD/2 at crossing, with levels held there.

    Every internal node drifts 5 mV/ms, so a reading taken 1 ms off the crossing is off by 5 mV.
    """
    vectors = trip_vectors(1.2, 1.25)
    time = vectors["time"]
    drift = (time - crossing) * 5.0
    for key, name in HEADROOM_NODES.items():
        vectors[name] = levels[key] + drift
    vectors["gain_out"] = np.clip(VDD / 2 - (time - crossing) * 100.0, 0.0, VDD)
    vectors["ibias"] = 0.2 + drift
    return vectors


HEADROOM_LEVELS = {"source": 0.55, "side1": 0.35, "side2": 0.30, "mirror": 0.25, "pre": 0.40,
                   "load_source": 0.52, "out": VDD / 2}


def test_headroom_known_answer(tmp_path, capsys):
    print("headroom with M10 the least saturated, 0.2 V, read at the crossing")
    vectors = headroom_vectors(HEADROOM_LEVELS)
    code, figures, _ = run_bench(tmp_path, "headroom", [vectors, nodes_of(vectors)], capsys)
    assert code == 0
    assert figures["vb"][0] == pytest.approx(0.2, abs=1e-3)
    assert figures["vds_m1a"][0] == pytest.approx(0.20, abs=1e-3)
    assert figures["vds_m2b"][0] == pytest.approx(0.25, abs=1e-3)
    assert figures["vds_m4"][0] == pytest.approx(0.25, abs=1e-3)
    assert figures["vds_m6"][0] == pytest.approx(0.40, abs=1e-3)
    assert figures["vds_m12"][0] == pytest.approx(0.22, abs=1e-3)
    assert figures["headroom"][0] == pytest.approx(0.20, abs=1e-3)
    assert figures["limiter_drop"][0] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("low, high", [("m10", "m4"), ("m4", "m10")])
def test_headroom_picks_the_least_in_both_orders(tmp_path, capsys, low, high):
    print(f"headroom with {low} at 0.12 V and {high} at 0.15 V")
    levels = dict(HEADROOM_LEVELS, side1=0.30, side2=0.30, load_source=0.50)
    levels["mirror"] = 0.12 if low == "m4" else 0.15
    levels["pre"] = VDD - (0.12 if low == "m10" else 0.15)
    vectors = headroom_vectors(levels)
    code, figures, _ = run_bench(tmp_path, "headroom", [vectors, nodes_of(vectors)], capsys)
    assert code == 0
    assert figures[f"vds_{low}"][0] == pytest.approx(0.12, abs=1e-3)
    assert figures[f"vds_{high}"][0] == pytest.approx(0.15, abs=1e-3)
    assert figures["headroom"][0] == pytest.approx(0.12, abs=1e-3)


def test_headroom_reads_pair_and_load_signs(tmp_path, capsys):
    print("headroom with the pair and M12 nodes swapped gives negative drops")
    levels = dict(HEADROOM_LEVELS, source=0.30, side1=0.35, load_source=0.20)
    vectors = headroom_vectors(levels)
    code, figures, _ = run_bench(tmp_path, "headroom", [vectors, nodes_of(vectors)], capsys)
    assert code == 0
    assert figures["vds_m1b"][0] == pytest.approx(-0.05, abs=1e-3)
    assert figures["vds_m12"][0] == pytest.approx(-0.10, abs=1e-3)
    assert figures["headroom"][0] == pytest.approx(-0.10, abs=1e-3)
    assert figures["limiter_drop"][0] == pytest.approx(0.30, abs=1e-3)


def test_headroom_without_gain_crossing_gives_no_figure(tmp_path, capsys):
    vectors = headroom_vectors(HEADROOM_LEVELS)
    vectors["gain_out"] = np.full_like(vectors["time"], VDD)
    code, figures, output = run_bench(tmp_path, "headroom", [vectors, nodes_of(vectors)], capsys)
    assert code != 0 and not figures
    assert "0 fall crossings of gain_out" in output


def test_headroom_missing_node_fails(tmp_path, capsys):
    vectors = headroom_vectors(HEADROOM_LEVELS)
    del vectors["load_source"]
    code, figures, output = run_bench(tmp_path, "headroom", [vectors, nodes_of(vectors)], capsys)
    assert code != 0 and not figures
    assert "no vector load_source" in output


def test_headroom_missing_record_fails(tmp_path, capsys):
    vectors = headroom_vectors(HEADROOM_LEVELS)
    write_raw(tmp_path / "headroom.raw", vectors)
    code = measure.main(["headroom", "--dir", str(tmp_path)])
    assert code != 0
    assert "no raw file" in capsys.readouterr().out


def test_headroom_garbled_record_fails(tmp_path, capsys):
    vectors = headroom_vectors(HEADROOM_LEVELS)
    write_raw(tmp_path / "headroom.raw", vectors)
    write_raw(tmp_path / "headroom_nodes.raw", nodes_of(vectors))
    text = (tmp_path / "headroom.raw").read_text()
    (tmp_path / "headroom.raw").write_text(text[: text.rindex("\n", 0, len(text) * 2 // 3) + 1])
    code = measure.main(["headroom", "--dir", str(tmp_path)])
    assert code != 0
    output = capsys.readouterr().out
    assert "no figure" in output and ("cut short" in output or "garbled" in output)


def divider_vectors(low_ratio=1 / 3, high_ratio=17 / 53, uv_first=0.0, uv_second=VDD):
    """Settled vstor at 1.8 V, uv in two states, each with its own window and tap ratio."""
    time = np.linspace(0, 2e-3, 2001)
    vstor = np.full_like(time, 1.8)
    second = time >= 1e-3
    uv = np.where(second, uv_second, uv_first)
    tap = vstor * np.where(second, high_ratio, low_ratio)
    window = np.interp(time, [0, 0.8e-3, 0.8e-3 + 1e-9, 0.95e-3, 0.95e-3 + 1e-9, 1.8e-3, 1.8e-3 + 1e-9,
                              1.95e-3, 1.95e-3 + 1e-9, 2e-3], [0, 0, 1, 1, 0, 0, 2, 2, 0, 0])
    return {"time": time, "vstor": vstor, "tap": tap, "ref": np.full_like(time, 0.4),
            "vref": np.full_like(time, 0.4), "uv": uv, "mark_window": window}


@pytest.mark.parametrize("low, high", [(0.3340, 0.3200), (0.3330, 0.3215)])
def test_divider_known_answer(tmp_path, capsys, low, high):
    print(f"divider with tap ratios {low} and {high}")
    code, figures, _ = run_bench(tmp_path, "divider", [divider_vectors(low, high)], capsys)
    assert code == 0
    assert figures["tap_ratio_low"][0] == pytest.approx(low, rel=1e-6)
    assert figures["tap_ratio_high"][0] == pytest.approx(high, rel=1e-6)
    assert figures["tap_error_low"][0] == pytest.approx(100 * (3 * low - 1), abs=1e-6)
    assert figures["tap_error_high"][0] == pytest.approx(100 * (53 * high / 17 - 1), abs=1e-6)


def test_divider_swapped_states_fail(tmp_path, capsys):
    print("divider record with uv high first and low second")
    vectors = divider_vectors(17 / 53, 1 / 3, uv_first=VDD, uv_second=0.0)
    code, figures, output = run_bench(tmp_path, "divider", [vectors], capsys)
    assert code != 0 and not figures
    assert "uv at" in output


def test_divider_swapped_ratios_read_wrong(tmp_path, capsys):
    print("divider record whose tap ratios belong to the other uv state")
    code, figures, _ = run_bench(tmp_path, "divider", [divider_vectors(17 / 53, 1 / 3)], capsys)
    assert code == 0
    assert abs(figures["tap_error_low"][0]) > 1 and abs(figures["tap_error_high"][0]) > 1


def test_divider_missing_record_fails(tmp_path, capsys):
    code = measure.main(["divider", "--dir", str(tmp_path)])
    assert code != 0
    assert "no raw file" in capsys.readouterr().out


def test_divider_garbled_record_fails(tmp_path, capsys):
    print("divider record cut in half")
    write_raw(tmp_path / "divider_ratio.raw", divider_vectors())
    text = (tmp_path / "divider_ratio.raw").read_text()
    (tmp_path / "divider_ratio.raw").write_text(text[: len(text) // 2])
    code = measure.main(["divider", "--dir", str(tmp_path)])
    assert code != 0


def test_divider_missing_tap_fails(tmp_path, capsys):
    vectors = divider_vectors()
    del vectors["tap"]
    code, figures, output = run_bench(tmp_path, "divider", [vectors], capsys)
    assert code != 0 and not figures
    assert "no vector tap" in output


def ripple_vectors(glitches=0, supply=None, uv_extra=None, rising_glitches=0, ripple=0.0, uvd_glitches=()):
    """A ripple run: uv rises at 1.5 ms (ramp at 1.235 V) and falls at 3.8 ms (ramp at 1.21 V).

    Each glitch is a 10 us pulse of uv through the DC half supply after the edge of its window.
    uvd follows uv 0.1 ms late, with extra edges at the given (time, level) pairs.
    """
    time = np.linspace(0, 5e-3, 20001)
    marks = [(0, 0.25), (0.5e-3, 0), (1e-3, 0.5), (2.5e-3, 1), (3e-3, 0.5)]
    expect = np.zeros_like(time)
    for when, level in marks:
        expect[time >= when] = level
    window = np.zeros_like(time)
    window[(time >= 1e-3) & (time < 2.5e-3)] = 1
    window[time >= 3e-3] = 2
    ramp = np.interp(time, [0, 1e-3, 2.5e-3, 2.6e-3, 3e-3, 5e-3], [1.26, 1.26, 1.185, 1.185, 1.17, 1.27])
    vstor = ramp + ripple * np.where(np.sin(2 * np.pi * 1e5 * time) > 0, 0.5, -0.5)
    edges = [(1.5e-3, 1)]
    for number in range(glitches // 2):
        start = 1.6e-3 + number * 50e-6
        edges += [(start, 0), (start + 10e-6, 1)]
    edges.append((3.8e-3, 0))
    for number in range(rising_glitches // 2):
        start = 3.9e-3 + number * 50e-6
        edges += [(start, 1), (start + 10e-6, 0)]
    vectors = step_record(time, vstor, edges, expect, window,
                          supply=VDD if supply is None else supply,
                          extra={"half_supply": np.full_like(time, VDD / 2), "vstor_ramp": ramp})
    deglitched = [(1.6e-3, 1)] + [(start + 0.1e-3, level) for start, level in uvd_glitches] + [(3.9e-3, 0)]
    vectors["uvd"] = step_record(time, vstor, deglitched, expect, window)["uv"]
    if uv_extra is not None:
        vectors["uv"] = uv_extra(time, vectors["uv"])
    return vectors


def run_ripple(tmp_path, capsys, vectors):
    """Write a run to both ripple records and measure it."""
    return run_bench(tmp_path, "ripple", [vectors, nodes_of(vectors)], capsys)


def test_ripple_one_edge_works(tmp_path, capsys):
    print("ripple run with one edge per window")
    code, figures, output = run_ripple(tmp_path, capsys, ripple_vectors())
    assert code == 0 and figures["works"] == [1] and figures["most_edges"] == [1]
    assert figures["falling_vstor"] == pytest.approx([1.235], abs=1e-4)
    assert figures["rising_vstor"] == pytest.approx([1.21], abs=1e-4)
    assert "ripple fault" not in output


def test_ripple_reads_the_ramp_without_its_ripple(tmp_path, capsys):
    print("30 mV of VSTOR ripple around the same ramp")
    code, figures, output = run_ripple(tmp_path, capsys, ripple_vectors(ripple=0.03))
    assert code == 0 and figures["works"] == [1]
    assert figures["falling_vstor"] == pytest.approx([1.235], abs=1e-4)
    assert figures["rising_vstor"] == pytest.approx([1.21], abs=1e-4)


def test_ripple_three_edges_fail(tmp_path, capsys):
    print("three edges in the falling window")
    code, figures, output = run_ripple(tmp_path, capsys, ripple_vectors(glitches=2))
    assert code == 0 and figures["works"] == [0] and figures["most_edges"] == [3]
    assert figures["falling_edges"] == [3] and figures["rising_edges"] == [1]
    assert "uv window 1: 3 edges" in output


@pytest.mark.parametrize("first, second", [(2, 4), (4, 2)])
def test_ripple_most_edges_in_both_orders(tmp_path, capsys, first, second):
    print(f"{first + 1} edges in the falling window and {second + 1} in the rising one")
    code, figures, output = run_ripple(tmp_path, capsys, ripple_vectors(glitches=first, rising_glitches=second))
    assert code == 0 and figures["works"] == [0] and figures["most_edges"] == [5]
    assert figures["falling_edges"] == [first + 1] and figures["rising_edges"] == [second + 1]
    assert f"window 1: {first + 1} edges" in output
    assert f"window 2: {second + 1} edges" in output


def test_ripple_ignores_the_rippling_half_supply(tmp_path, capsys):
    print("uv at 0.29 V crosses the rippling VDD/2 but not the DC half supply")
    def supply(time):
        return np.where(np.sin(2 * np.pi * 1e5 * time) > 0, 0.62, 0.56)
    def hover(time, uv):
        return np.where((time > 1.2e-3) & (time < 1.3e-3), 0.29, uv)
    vectors = ripple_vectors(supply=supply(ripple_vectors()["time"]), uv_extra=hover)
    code, figures, output = run_ripple(tmp_path, capsys, vectors)
    assert code == 0 and figures["works"] == [1] and figures["most_edges"] == [1]


def test_ripple_counts_the_dc_half_supply(tmp_path, capsys):
    print("a uv pulse to 0.31 V crosses the DC half supply but not the rippling VDD/2")
    def pulse(time, uv):
        return np.where((time > 1.2e-3) & (time < 1.3e-3), 0.31, uv)
    time = ripple_vectors()["time"]
    supply = np.where((time > 1.1e-3) & (time < 1.4e-3), 0.64, VDD)
    code, figures, output = run_ripple(tmp_path, capsys, ripple_vectors(supply=supply, uv_extra=pulse))
    assert code == 0 and figures["works"] == [0] and figures["most_edges"] == [3]
    assert "window 1: 3 edges" in output


def test_ripple_wrong_steady_level_fails(tmp_path, capsys):
    print("uv left low after the falling window")
    def drop(time, uv):
        return np.where((time > 2.6e-3) & (time < 2.7e-3), 0.0, uv)
    code, figures, output = run_ripple(tmp_path, capsys, ripple_vectors(uv_extra=drop))
    assert code == 0 and figures["works"] == [0]
    assert "uv not high" in output


def test_ripple_second_run_in_a_record_fails(tmp_path, capsys):
    print("a ripple record with two runs")
    write_raw(tmp_path / "ripple.raw", ripple_vectors())
    code, figures, output = run_ripple(tmp_path, capsys, ripple_vectors())
    assert code != 0 and not figures
    assert "3 records, not the ripple run and its nodes" in output


def test_ripple_garbled_record_fails(tmp_path, capsys):
    run_ripple(tmp_path, capsys, ripple_vectors())
    text = (tmp_path / "ripple.raw").read_text()
    (tmp_path / "ripple.raw").write_text(text[: len(text) * 2 // 3])
    code = measure.main(["ripple", "--dir", str(tmp_path)])
    assert code != 0
    assert "no figure" in capsys.readouterr().out


def test_ripple_missing_window_fails(tmp_path, capsys):
    vectors = ripple_vectors()
    vectors["mark_window"] = np.where(vectors["mark_window"] == 2, 0.0, vectors["mark_window"])
    code, figures, output = run_ripple(tmp_path, capsys, vectors)
    assert code != 0 and not figures


def test_ripple_missing_ramp_fails(tmp_path, capsys):
    vectors = ripple_vectors()
    del vectors["vstor_ramp"]
    code, figures, output = run_ripple(tmp_path, capsys, vectors)
    assert code != 0 and not figures
    assert "no vector vstor_ramp" in output


def test_ripple_counts_uvd_edges(tmp_path, capsys):
    print("one uv edge but three uvd edges in the falling window")
    vectors = ripple_vectors(uvd_glitches=[(1.7e-3, 0), (1.72e-3, 1)])
    code, figures, output = run_ripple(tmp_path, capsys, vectors)
    assert code == 0 and figures["works"] == [0]
    assert figures["most_edges"] == [1] and figures["uvd_most_edges"] == [3]
    assert "uvd window 1: 3 edges" in output


def test_ripple_missing_uvd_fails(tmp_path, capsys):
    vectors = ripple_vectors()
    del vectors["uvd"]
    code, figures, output = run_ripple(tmp_path, capsys, vectors)
    assert code != 0 and not figures
    assert "no vector uvd" in output


@pytest.mark.parametrize("rise, fall", [(100e-6, 180e-6), (180e-6, 100e-6)])
def test_function_deglitch_times_follow_their_edges(tmp_path, capsys, rise, fall):
    print(f"function record with uvd {rise * 1e6:.0f} us after uv rises and {fall * 1e6:.0f} us after it falls")
    vectors = function_vectors(deglitch_rise=rise, deglitch_fall=fall)
    code, figures, _ = run_bench(tmp_path, "function", [vectors, nodes_of(vectors)], capsys)
    assert code == 0 and figures["works"] == [1]
    assert figures["deglitch_rise"][0] == pytest.approx(rise * 1e6, abs=1.5)
    assert figures["deglitch_fall"][0] == pytest.approx(fall * 1e6, abs=1.5)


def test_function_extra_uvd_edge_fails(tmp_path, capsys):
    print("uvd pulses low inside the falling ramp's window")
    vectors = function_vectors()
    time = vectors["time"]
    vectors["uvd"] = np.where((time > 4.6e-3) & (time < 4.7e-3), 0.0, vectors["uvd"])
    code, figures, output = run_bench(tmp_path, "function", [vectors, nodes_of(vectors)], capsys)
    assert code == 0 and figures["works"] == [0] and "deglitch_rise" not in figures
    assert "3 edges of uvd" in output


def test_function_missing_uvd_fails(tmp_path, capsys):
    vectors = function_vectors()
    del vectors["uvd"]
    code, figures, output = run_bench(tmp_path, "function", [vectors, nodes_of(vectors)], capsys)
    assert code != 0 and not figures
    assert "no vector uvd" in output


def dip_vectors(short_uvd=(), long_uvd=((2.16e-3, 1), (3.17e-3, 0)), short_uv=((1.53e-3, 1), (1.58e-3, 0))):
    """uv pulses for 50 us in the short dip and 1.01 ms in the long one; uvd pulses only in the long one."""
    time = np.linspace(0, 3.5e-3, 7001)
    vstor = np.interp(time, [0, 1.5e-3, 1.501e-3, 1.54e-3, 1.541e-3, 2e-3, 2.001e-3, 3e-3, 3.001e-3, 3.5e-3],
                      [1.3, 1.3, 1.1, 1.1, 1.3, 1.3, 1.1, 1.1, 1.3, 1.3])
    marks = [(0, 0.25), (1.2e-3, 0), (1.5e-3, 0.25), (3.4e-3, 0)]
    expect = np.zeros_like(time)
    for when, level in marks:
        expect[time >= when] = level
    window = np.zeros_like(time)
    window[(time >= 1.5e-3) & (time < 2e-3)] = 1
    window[(time >= 2e-3) & (time < 3.4e-3)] = 2
    vectors = step_record(time, vstor, list(short_uv) + [(2.03e-3, 1), (3.04e-3, 0)], expect, window)
    vectors["uvd"] = step_record(time, vstor, list(short_uvd) + list(long_uvd), expect, window)["uv"]
    vectors["mark_uvd"] = expect.copy()
    return vectors


def test_dip_known_answer(tmp_path, capsys):
    print("uv high for 50 us in the short dip, one uvd pulse in the long dip")
    vectors = dip_vectors()
    code, figures, _ = run_bench(tmp_path, "dip", [vectors, nodes_of(vectors)], capsys)
    assert code == 0 and figures["short_works"] == [1] and figures["long_works"] == [1]
    assert figures["uv_high_time"][0] == pytest.approx(50, abs=1)
    assert figures["short_uvd_edges"] == [0] and figures["long_uvd_edges"] == [2]


def test_dip_uvd_edge_in_the_short_dip_fails(tmp_path, capsys):
    print("uvd follows the short dip")
    vectors = dip_vectors(short_uvd=((1.7e-3, 1), (1.8e-3, 0)))
    code, figures, output = run_bench(tmp_path, "dip", [vectors, nodes_of(vectors)], capsys)
    assert code == 0 and figures["short_works"] == [0] and figures["long_works"] == [1]
    assert figures["short_uvd_edges"] == [2]


@pytest.mark.parametrize("long_uvd, ends_low", [((), True), (((2.16e-3, 1), (2.5e-3, 0), (2.6e-3, 1), (3.17e-3, 0)), True),
                                               (((2.16e-3, 1),), False)])
def test_dip_long_dip_needs_one_pulse(tmp_path, capsys, long_uvd, ends_low):
    print(f"uvd edges {long_uvd} in the long dip")
    vectors = dip_vectors(long_uvd=long_uvd)
    code, figures, output = run_bench(tmp_path, "dip", [vectors, nodes_of(vectors)], capsys)
    assert code == 0 and figures["long_works"] == [0]
    assert figures["short_works"] == [1 if ends_low else 0]


def test_dip_without_a_uv_pulse_tests_nothing(tmp_path, capsys):
    print("uv stays low through the short dip")
    vectors = dip_vectors(short_uv=())
    code, figures, output = run_bench(tmp_path, "dip", [vectors, nodes_of(vectors)], capsys)
    assert code == 0 and figures["short_works"] == [0] and "uv_high_time" not in figures
    assert "short dip: uv edges [], not one pulse" in output


def test_dip_missing_uvd_fails(tmp_path, capsys):
    vectors = dip_vectors()
    del vectors["uvd"]
    code, figures, output = run_bench(tmp_path, "dip", [vectors, nodes_of(vectors)], capsys)
    assert code != 0 and not figures
