# ----------------------------------------------------------------------
# test_curves.py          Tests of the typical-curve data readers
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from laboost import raw

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots" / "curves.py"
SPEC = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curves)

TRIM_LOG = """\
code  difference_uv  settle_ns  err35_uv  err45_uv  margin_ua
   0          21.04     31.220      41.3      19.6      38.69
   1           9.70     27.854      21.5       8.4      38.09
   2           4.27        inf      13.7       3.2      37.65
tight rerun: code 2 4.27 uV, code 1 9.70 uV
code = 2
settle_ns = 26.2492
"""


# ---------------------------------------------------------------- per-code table

def test_table_known():
    table = curves.code_table(TRIM_LOG)
    assert list(table) == ["code", "difference_uv", "settle_ns", "err35_uv", "err45_uv", "margin_ua"]
    assert list(table["code"]) == [0, 1, 2]
    assert table["difference_uv"][1] == pytest.approx(9.70)
    assert table["settle_ns"][2] == np.inf


@pytest.mark.parametrize("text", [
    "code = 2\nsettle_ns = 26.2\n",
    "code  a  b\n",
    "code  a  b\n   0  1.0\n",
    "code  a  b\n   0  1.0  x\n",
    "code  a  b\n   0  1.0  2.0\n   0  1.5  2.5\n",
], ids=["no table", "no rows", "short row", "not a number", "repeated code"])
def test_table_garbled(text):
    with pytest.raises(curves.CurveError):
        curves.code_table(text)


def test_figures_required(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(TRIM_LOG)
    assert curves.figures(log, ["code"])["code"] == 2
    with pytest.raises(curves.CurveError):
        curves.figures(log, ["gap_ns"])
    with pytest.raises(curves.CurveError):
        curves.figures(tmp_path / "missing.log", ["code"])


# ---------------------------------------------------------------- incremental gain

def test_gain_of_a_cubic():
    gain_zero, b, c = 3.0e4, 2.0e-5, 8.0e-5
    output = np.linspace(-0.56, 0.56, 281)
    difference = 1.5e-3 + output / gain_zero + b * output**2 + c * output**3
    swing, decibels = curves.incremental_gain(output[::-1], difference[::-1])
    slope = 1 / gain_zero + 2 * b * swing + 3 * c * swing**2
    assert np.all(np.diff(swing) > 0)
    assert decibels[1:-1] == pytest.approx(-20 * np.log10(slope[1:-1]), abs=0.01)


@pytest.mark.parametrize("output, difference", [
    ([0.0, 0.1], [0.0, 1e-5]),
    ([0.0, 0.1, 0.2], [0.0, 1e-5]),
    ([0.0, 0.1, 0.1], [0.0, 1e-5, 2e-5]),
], ids=["short", "unequal", "repeated output"])
def test_gain_garbled(output, difference):
    with pytest.raises(curves.CurveError):
        curves.incremental_gain(output, difference)


def dc_plot(name, output, difference):
    output, difference = np.asarray(output, float), np.asarray(difference, float)
    return raw.Plot(name, {"v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2,
                           "v(topn)": 0.6 + difference / 2, "v(topp)": 0.6 - difference / 2})


def test_swing_sweep_drops_the_first_point():
    output = np.linspace(-0.54, 0.54, 55)
    difference = output / 3.0e4
    plot = dc_plot("DC transfer characteristic", [0.0, *output], [75e-6, *difference])
    swing, held = curves.swing_sweep(plot)
    assert swing == pytest.approx(output)
    assert held == pytest.approx(difference)
    _, decibels = curves.incremental_gain(swing, held)
    assert decibels == pytest.approx(20 * np.log10(3.0e4), abs=1e-6)


@pytest.mark.parametrize("plot", [
    dc_plot("Transient Analysis", [0.0, 0.1, 0.2, 0.3], [0.0, 1e-5, 2e-5, 3e-5]),
    dc_plot("DC transfer characteristic", [0.0, 0.1, 0.2], [0.0, 1e-5, 2e-5]),
    raw.Plot("DC transfer characteristic", {"v(outp)": np.zeros(5)}),
], ids=["not dc", "short", "no vector"])
def test_swing_sweep_garbled(plot):
    with pytest.raises((curves.CurveError, raw.RawError)):
        curves.swing_sweep(plot)


# ---------------------------------------------------------------- column files

def test_main_loop_known(tmp_path):
    path = tmp_path / "main_loop.txt"
    path.write_text(" 1.0e4  79.8  1.0e4  -68.5 \n 1.0e5  60.0  1.0e5  -85.0 \n")
    frequency, magnitude, phase = curves.main_loop(path)
    assert list(frequency) == [1e4, 1e5]
    assert list(magnitude) == [79.8, 60.0]
    assert list(phase) == [-68.5, -85.0]


@pytest.mark.parametrize("text", [
    " 1.0e4  79.8  1.0e4 \n 1.0e5  60.0  1.0e5 \n",
    " 1.0e4  79.8  1.0e4  -68.5 \n",
    " 1.0e4  79.8  1.0e4  -68.5 \n 1.0e5  60.0  2.0e5  -85.0 \n",
    " 1.0e4  79.8  1.0e4  -68.5 \n 1.0e5  nan  1.0e5  -85.0 \n",
    " 1.0e4  79.8  1.0e4  -68.5 \n 1.0e5  60.0 \n",
], ids=["three columns", "one row", "frequencies differ", "not finite", "cut short"])
def test_main_loop_garbled(tmp_path, text):
    path = tmp_path / "main_loop.txt"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.main_loop(path)


def test_sample_folders(tmp_path):
    for name in ("tt_sample_10", "tt_sample_2", "tt_sample_1", "ss_hot"):
        (tmp_path / name).mkdir()
    assert [path.name for path in curves.sample_folders(tmp_path, "tt")] == ["tt_sample_1", "tt_sample_2",
                                                                              "tt_sample_10"]
    assert [path.name for path in curves.sample_folders(tmp_path, "ss_hot")] == ["ss_hot"]
    with pytest.raises(curves.CurveError):
        curves.sample_folders(tmp_path, "ff_cold")
