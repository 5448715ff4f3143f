"""Startup measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from test_measure import write_raw  # noqa: E402

VDD = 0.54
RUNS = len(measure.STARTUP_RUNS)
OLD_RUNS = 7
RAMP_LEVELS = (0.45, 0.535, 0.45, 0.535, 0.535, 0.45)


def power_up(release=300e-6, expect=measure.HIGH, dip=None, low_at_end=False, length=2e-3, powered=0.5,
             uvd_dip=False):
    """One cold 1 us power-up run: uv follows VDD and falls at release after VDD passes 0.5 V.

    uvd falls 130 us after uv, and takes the dip too when uvd_dip is set.
    """
    time = np.linspace(0, length, 20001)
    vdd = np.interp(time, [0, 10e-6, 11e-6, length], [0, 0, VDD, VDD])
    passed = 10e-6 + 0.5 / VDD * 1e-6
    uv = vdd.copy()
    if release is not None:
        uv = np.where(time >= passed + release, 0.0, uv)
    if dip is not None:
        uv = np.where((time >= dip[0]) & (time < dip[1]), 0.0, uv)
    if low_at_end:
        marker = np.where(time >= length - 0.5e-3, measure.LOW, 0.25)
    else:
        marker = np.full_like(time, expect)
    uvd = np.where(time >= passed + release + 130e-6, 0.0, vdd) if release is not None else vdd.copy()
    if dip is not None and uvd_dip:
        uvd = np.where((time >= dip[0]) & (time < dip[1]), 0.0, uvd)
    return {"time": time, "vstor": np.full_like(time, 1.2), "vdd": vdd, "uv": uv, "uvd": uvd,
            "ibias": np.where(vdd > 0.3, 0.12, 0.0), "mark_expect": marker,
            "mark_window": np.ones_like(time), "mark_powered": np.full_like(time, powered)}


def slow_ramp(powered, good_until=0.0, length=2e-3):
    """A 1 ms VDD ramp below the trip: uv reads a good rail until VDD reaches good_until, then follows VDD."""
    time = np.linspace(0, length, 4001)
    vdd = np.interp(time, [0, 10e-6, 1.01e-3, length], [0, 0, 0.6, 0.6])
    uv = np.where(vdd < good_until, 0.0, vdd)
    return {"time": time, "vstor": np.full_like(time, 1.1), "vdd": vdd, "uv": uv, "uvd": vdd.copy(),
            "ibias": np.where(vdd > 0.3, 0.12, 0.0), "mark_expect": np.full_like(time, measure.HIGH),
            "mark_window": np.zeros_like(time), "mark_powered": np.full_like(time, powered)}


def good_runs(release=300e-6):
    first = power_up(release=release, low_at_end=True)
    below = [power_up(release=None) for _ in range(5)]
    last = power_up(release=0.0, low_at_end=True)
    for run in below:
        run["mark_window"] = np.zeros_like(run["time"])
    last["mark_window"] = np.zeros_like(last["time"])
    ramps = [slow_ramp(level) for level in RAMP_LEVELS]
    return [first] + below + [last] + ramps


def measure_runs(tmp_path, capsys, runs, nodes=None):
    for run in runs:
        write_raw(tmp_path / "startup.raw", run)
    for run in nodes or runs:
        write_raw(tmp_path / "startup_nodes.raw", {name: run[name] for name in ("time", "vdd", "uv", "ibias")})
    code = measure.main(["startup", "--dir", str(tmp_path)])
    output = capsys.readouterr().out
    figures = {}
    for line in output.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, output


def test_run_list_holds_the_old_and_new_runs():
    assert RUNS == OLD_RUNS + len(RAMP_LEVELS)
    assert measure.STARTUP_RUNS[OLD_RUNS] == "100 us ramp at VSTOR 1.10 V"


@pytest.mark.parametrize("release", [150e-6, 300e-6])
def test_startup_time_known_answer(tmp_path, capsys, release):
    print(f"startup record released {release * 1e6:.0f} us after VDD passes 0.5 V")
    code, figures, _ = measure_runs(tmp_path, capsys, good_runs(release))
    assert code == 0
    assert figures["works"] == 1 and figures["uvd_works"] == 1
    assert figures["startup_time"] == pytest.approx(release * 1e6, abs=1.0)
    assert figures["valid_vdd"] == 0


@pytest.mark.parametrize("good_until", [0.2, 0.4])
def test_valid_vdd_known_answer(tmp_path, capsys, good_until):
    print(f"1 ms ramp reading a good rail up to VDD {good_until} V")
    runs = good_runs()
    runs[OLD_RUNS + 2] = slow_ramp(0.45, good_until)
    code, figures, _ = measure_runs(tmp_path, capsys, runs)
    assert code == 0 and figures["works"] == 1
    assert figures["valid_vdd"] == pytest.approx(good_until, abs=0.002)


@pytest.mark.parametrize("first, second", [(0.30, 0.42), (0.42, 0.30)])
def test_valid_vdd_takes_the_highest_run(tmp_path, capsys, first, second):
    print(f"two ramps reading a good rail up to {first} V and {second} V")
    runs = good_runs()
    runs[OLD_RUNS] = slow_ramp(0.45, first)
    runs[OLD_RUNS + 4] = slow_ramp(0.535, second)
    code, figures, _ = measure_runs(tmp_path, capsys, runs)
    assert code == 0 and figures["works"] == 1
    assert figures["valid_vdd"] == pytest.approx(0.42, abs=0.002)


def test_run_above_the_trip_leaves_valid_vdd(tmp_path, capsys):
    print("uv low from the start of the VSTOR 1.8 V run, which is free until it is due low")
    runs = good_runs()
    runs[0] = power_up(release=0.0, low_at_end=True)
    code, figures, _ = measure_runs(tmp_path, capsys, runs)
    assert code == 0 and figures["works"] == 1
    assert figures["valid_vdd"] == 0


@pytest.mark.parametrize("index, level, good_until, fails", [
    (OLD_RUNS, 0.45, 0.47, True),
    (OLD_RUNS + 1, 0.535, 0.47, False),
    (OLD_RUNS + 1, 0.535, 0.55, True),
    (OLD_RUNS + 2, 0.45, 0.43, False),
])
def test_each_ramp_has_its_own_threshold(tmp_path, capsys, index, level, good_until, fails):
    print(f"run {index}: good rail up to {good_until} V against {level} V")
    runs = good_runs()
    runs[index] = slow_ramp(level, good_until)
    code, figures, output = measure_runs(tmp_path, capsys, runs)
    assert code == 0
    assert figures["works"] == (0 if fails else 1)
    assert (f"{measure.STARTUP_RUNS[index]}: uv reads a good rail" in output) == fails
    assert figures["valid_vdd"] == pytest.approx(good_until, abs=0.002)


def test_good_rail_after_half_volt_fails(tmp_path, capsys):
    print("uv low for 5 us below the trip, VDD at full")
    runs = good_runs()
    runs[2] = power_up(release=None, dip=(100e-6, 105e-6))
    code, figures, output = measure_runs(tmp_path, capsys, runs)
    assert code == 0 and figures["works"] == 0 and figures["uvd_works"] == 1
    assert "VSTOR 0 V: uv reads a good rail" in output
    assert figures["valid_vdd"] == pytest.approx(VDD)


def test_low_uv_below_half_volt_is_free(tmp_path, capsys):
    print("uv low while VDD is still below 0.5 V")
    runs = good_runs()
    runs[1] = power_up(release=None, dip=(10.2e-6, 10.6e-6))
    code, figures, _ = measure_runs(tmp_path, capsys, runs)
    assert code == 0 and figures["works"] == 1
    assert 0.1 < figures["valid_vdd"] < 0.5


def test_uv_not_low_at_end_fails(tmp_path, capsys):
    runs = good_runs()
    runs[6] = power_up(release=None, low_at_end=True)
    code, figures, output = measure_runs(tmp_path, capsys, runs)
    assert code == 0 and figures["works"] == 0
    assert "10 ms ramp at VSTOR 1.35 V: uv not low" in output


def test_missing_run_fails(tmp_path, capsys):
    code, figures, output = measure_runs(tmp_path, capsys, good_runs()[:RUNS - 1])
    assert code != 0 and not figures
    assert f"not {2 * RUNS}" in output


def test_missing_record_fails(tmp_path, capsys):
    code = measure.main(["startup", "--dir", str(tmp_path)])
    assert code != 0
    assert "no raw file" in capsys.readouterr().out


def test_missing_powered_mark_fails(tmp_path, capsys):
    runs = good_runs()
    del runs[OLD_RUNS + 1]["mark_powered"]
    code, figures, output = measure_runs(tmp_path, capsys, runs)
    assert code != 0 and not figures
    assert "no vector mark_powered" in output


@pytest.mark.parametrize("levels, message", [
    (lambda time: np.where(time < 1e-3, 0.45, 0.535), "moves within the run"),
    (lambda time: np.full_like(time, 4.5), "powered mark at 4.5 V"),
])
def test_garbled_powered_mark_fails(tmp_path, capsys, levels, message):
    runs = good_runs()
    runs[OLD_RUNS]["mark_powered"] = levels(runs[OLD_RUNS]["time"])
    code, figures, output = measure_runs(tmp_path, capsys, runs)
    assert code != 0 and not figures
    assert message in output


def test_unphysical_node_fails(tmp_path, capsys):
    runs = good_runs()
    nodes = [dict(run) for run in runs]
    nodes[3]["uv"] = nodes[3]["uv"] - 0.3
    code, figures, output = measure_runs(tmp_path, capsys, runs, nodes)
    assert code != 0 and not figures
    assert "spans" in output


def test_good_uvd_after_half_volt_fails(tmp_path, capsys):
    print("uvd low for 5 us below the trip while uv stays high")
    runs = good_runs()
    runs[4] = power_up(release=None)
    runs[4]["uvd"] = np.where((runs[4]["time"] > 100e-6) & (runs[4]["time"] < 105e-6), 0.0, runs[4]["uvd"])
    code, figures, output = measure_runs(tmp_path, capsys, runs)
    assert code == 0 and figures["works"] == 1 and figures["uvd_works"] == 0
    assert "uvd reads a good rail" in output and "uv reads a good rail" not in output


def test_uvd_not_low_at_end_fails(tmp_path, capsys):
    print("uvd still high at the end of the 1.8 V power-up")
    runs = good_runs()
    runs[0]["uvd"] = runs[0]["vdd"].copy()
    code, figures, output = measure_runs(tmp_path, capsys, runs)
    assert code == 0 and figures["works"] == 1 and figures["uvd_works"] == 0
    assert "VSTOR 1.8 V: uvd not low" in output


def test_missing_uvd_fails(tmp_path, capsys):
    runs = good_runs()
    for run in runs:
        del run["uvd"]
    code, figures, output = measure_runs(tmp_path, capsys, runs)
    assert code != 0 and not figures
    assert "no vector uvd" in output
