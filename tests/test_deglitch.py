"""Deglitch measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from test_measure import run_bench, write_raw  # noqa: E402

VDD = 0.6
RELEASE, UV_RISE, UV_FALL = 160e-6, 600e-6, 1200e-6

# marks of the block bench, as (time, value) corners
EXPECT = [(0, 0.25), (12e-6, 0.25), (12.001e-6, 1), (221e-6, 1), (221.001e-6, 0.5), (461e-6, 0.5), (461.001e-6, 0),
          (660e-6, 0), (660.001e-6, 0.5), (900e-6, 0.5), (900.001e-6, 1), (1260e-6, 1), (1260.001e-6, 0.5),
          (1500e-6, 0.5), (1500.001e-6, 0)]
WINDOW = [(0, 0), (150e-6, 0), (150.001e-6, 1), (470e-6, 1), (470.001e-6, 0), (520e-6, 0), (520.001e-6, 4),
          (595e-6, 4), (595.001e-6, 2), (910e-6, 2), (910.001e-6, 0), (1100e-6, 0), (1100.001e-6, 6), (1190e-6, 6),
          (1190.001e-6, 3), (1510e-6, 3), (1510.001e-6, 0), (1700e-6, 0), (1700.001e-6, 5), (1795e-6, 5),
          (1795.001e-6, 0)]


def corners(points, time):
    return np.interp(time, [when for when, _ in points], [value for _, value in points])


def edge(time, start, level_before, level_after):
    """A 1 us linear edge that crosses half its swing at start."""
    return np.interp(time, [start - 0.5e-6, start + 0.5e-6], [level_before, level_after])


def deglitch_vectors(release=150e-6, rise=130e-6, fall=110e-6, dg_peaks=(0.012, 0.004)):
    """A block bench record whose uvd answers each counted edge after the given delays."""
    time = np.linspace(0, 1.8e-3, 3601)
    vdd = np.interp(time, [0, 10e-6, 11e-6, 1.8e-3], [0, 0, VDD, VDD])
    hold = np.minimum(vdd, edge(time, RELEASE + 0.5e-6, VDD, 0))
    uv = np.where(time < 900e-6, edge(time, UV_RISE + 0.5e-6, 0, VDD), edge(time, UV_FALL + 0.5e-6, VDD, 0))
    fell = RELEASE + 0.5e-6 + release
    rose = UV_RISE + 0.5e-6 + rise
    fell_again = UV_FALL + 0.5e-6 + fall
    uvd = np.minimum(vdd, np.where(time < 500e-6, edge(time, fell, VDD, 0),
                                   np.where(time < 1000e-6, edge(time, rose, 0, VDD), edge(time, fell_again, VDD, 0))))
    dg = np.where(uv > VDD / 2, VDD, 0.001)
    dg = np.where((time > 540e-6) & (time < 541e-6), dg_peaks[0], dg)
    dg = np.where((time > 1750e-6) & (time < 1751e-6), dg_peaks[1], dg)
    current = np.where(uv > VDD / 2, 2.6e-9, 1.4e-9)
    return {"time": time, "vdd": vdd, "vb": np.full_like(time, 0.3), "hold": hold, "uv": uv, "uvd": uvd, "dg": dg,
            "i(vdut)": current, "mark_expect": corners(EXPECT, time), "mark_window": corners(WINDOW, time)}


def nodes_of(vectors):
    return {name: vectors[name] for name in ("time", "vdd", "vb", "hold", "uv", "uvd", "dg")}


def run_deglitch(tmp_path, capsys, vectors, nodes=None):
    return run_bench(tmp_path, "deglitch", [vectors, nodes or nodes_of(vectors)], capsys)


def test_deglitch_known_answer(tmp_path, capsys):
    print("uvd 150 us after the release, 130 us after uv rises, 110 us after uv falls")
    code, figures, _ = run_deglitch(tmp_path, capsys, deglitch_vectors())
    assert code == 0
    assert figures["release_fall"][0] == pytest.approx(150, abs=0.5)
    assert figures["deglitch_rise"][0] == pytest.approx(130, abs=0.5)
    assert figures["deglitch_fall"][0] == pytest.approx(110, abs=0.5)
    assert figures["dg_low"][0] == pytest.approx(0.012, abs=1e-6)
    assert figures["current_uv_low"][0] == pytest.approx(1.4, abs=1e-3)
    assert figures["current_uv_high"][0] == pytest.approx(2.6, abs=1e-3)


@pytest.mark.parametrize("rise, fall", [(100e-6, 170e-6), (170e-6, 100e-6)])
def test_deglitch_edges_in_both_orders(tmp_path, capsys, rise, fall):
    print(f"rise {rise * 1e6:.0f} us and fall {fall * 1e6:.0f} us, each read under its own name")
    code, figures, _ = run_deglitch(tmp_path, capsys, deglitch_vectors(rise=rise, fall=fall))
    assert code == 0
    assert figures["deglitch_rise"][0] == pytest.approx(rise * 1e6, abs=0.5)
    assert figures["deglitch_fall"][0] == pytest.approx(fall * 1e6, abs=0.5)


@pytest.mark.parametrize("peaks", [(0.012, 0.004), (0.004, 0.012)])
def test_dg_low_takes_the_higher_window_in_both_orders(tmp_path, capsys, peaks):
    print(f"dg peaks {peaks[0]} V and {peaks[1]} V in the two low windows")
    code, figures, _ = run_deglitch(tmp_path, capsys, deglitch_vectors(dg_peaks=peaks))
    assert code == 0
    assert figures["dg_low"][0] == pytest.approx(0.012, abs=1e-6)


def test_doubled_delay_reads_doubled(tmp_path, capsys):
    print("a rise twice as slow reads 260 us, not 130 us")
    code, figures, _ = run_deglitch(tmp_path, capsys, deglitch_vectors(rise=260e-6))
    assert code == 0
    assert figures["deglitch_rise"][0] == pytest.approx(260, abs=0.5)


def test_swapped_uv_edges_fail(tmp_path, capsys):
    print("uv falls where it should rise and rises where it should fall")
    vectors = deglitch_vectors()
    time = vectors["time"]
    vectors["uv"] = np.where(time < 900e-6, edge(time, UV_RISE + 0.5e-6, VDD, 0), edge(time, UV_FALL + 0.5e-6, 0, VDD))
    code, figures, output = run_deglitch(tmp_path, capsys, vectors)
    assert code != 0 and not figures
    assert "uv makes" in output


def test_swapped_uvd_edge_fails():
    print("a falling uvd edge asked for as a rising one")
    time = np.linspace(0, 1e-3, 1001)
    plot = measure.Plot("test", {"time": time, "vdd": np.full_like(time, VDD), "uvd": edge(time, 0.5e-3, VDD, 0)},
                        {"time": "time", "vdd": "voltage", "uvd": "voltage"}, False)
    mask = np.ones_like(time, dtype=bool)
    assert measure.only_crossing(plot, mask, "uvd", "fall") == pytest.approx(0.5e-3, abs=1e-9)
    with pytest.raises(measure.MeasureError, match="not one rise"):
        measure.only_crossing(plot, mask, "uvd", "rise")


def test_uvd_ahead_of_uv_fails(tmp_path, capsys):
    print("uvd rises before uv, so the count did not start from uv")
    vectors = deglitch_vectors()
    time = vectors["time"]
    vectors["uv"] = np.where(time < 900e-6, edge(time, 800e-6, 0, VDD), edge(time, UV_FALL + 0.5e-6, VDD, 0))
    code, figures, output = run_deglitch(tmp_path, capsys, vectors)
    assert code != 0 and not figures
    assert "uvd moves before uv" in output


def test_uvd_too_early_fails_the_state_check(tmp_path, capsys):
    print("uvd falls 40 us after the release, inside the span where it must stay high")
    code, figures, output = run_deglitch(tmp_path, capsys, deglitch_vectors(release=40e-6))
    assert code != 0 and not figures
    assert "uvd not high" in output


def test_uv_high_in_a_low_window_fails(tmp_path, capsys):
    print("uv back high inside the last low window")
    vectors = deglitch_vectors()
    time = vectors["time"]
    vectors["uv"] = np.where((time > 1720e-6) & (time < 1730e-6), VDD, vectors["uv"])
    code, figures, output = run_deglitch(tmp_path, capsys, vectors)
    assert code != 0 and not figures
    assert "uv not low" in output


def test_unphysical_node_fails(tmp_path, capsys):
    print("an inner node at -0.4 V")
    vectors = deglitch_vectors()
    nodes = nodes_of(vectors)
    nodes["xdut.sink_mid"] = np.full_like(vectors["time"], -0.4)
    code, figures, output = run_deglitch(tmp_path, capsys, vectors, nodes)
    assert code != 0 and not figures
    assert "xdut.sink_mid" in output


def test_missing_records_fail(tmp_path, capsys):
    print("no records at all")
    code = measure.main(["deglitch", "--dir", str(tmp_path)])
    assert code != 0
    assert "no raw file" in capsys.readouterr().out


def test_missing_node_record_fails(tmp_path, capsys):
    print("the run without its node record")
    write_raw(tmp_path / "deglitch_block.raw", deglitch_vectors())
    code = measure.main(["deglitch", "--dir", str(tmp_path)])
    assert code != 0
    assert "deglitch_block_nodes.raw" in capsys.readouterr().out


def test_missing_dg_fails(tmp_path, capsys):
    print("a record without dg")
    vectors = deglitch_vectors()
    del vectors["dg"]
    code, figures, output = run_deglitch(tmp_path, capsys, vectors, nodes_of(deglitch_vectors()))
    assert code != 0 and not figures
    assert "no vector dg" in output


def test_garbled_record_fails(tmp_path, capsys):
    print("a run record cut in half")
    write_raw(tmp_path / "deglitch_block.raw", deglitch_vectors())
    write_raw(tmp_path / "deglitch_block_nodes.raw", nodes_of(deglitch_vectors()))
    text = (tmp_path / "deglitch_block.raw").read_text()
    (tmp_path / "deglitch_block.raw").write_text(text[: len(text) // 2])
    code = measure.main(["deglitch", "--dir", str(tmp_path)])
    output = capsys.readouterr().out
    assert code != 0
    assert "no figure" in output


def test_extra_plot_fails(tmp_path, capsys):
    print("a run record holding two plots")
    write_raw(tmp_path / "deglitch_block.raw", deglitch_vectors())
    write_raw(tmp_path / "deglitch_block.raw", deglitch_vectors())
    write_raw(tmp_path / "deglitch_block_nodes.raw", nodes_of(deglitch_vectors()))
    code = measure.main(["deglitch", "--dir", str(tmp_path)])
    assert code != 0
    assert "plots" in capsys.readouterr().out
