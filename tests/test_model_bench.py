# ----------------------------------------------------------------------
# test_model_bench.py     Parameter extraction of the model bench
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from laboost import model_bench
from laboost.model_bench import ModelBenchError, booster_poles, fit_main_loop, main_loop_gain


# ---------------------------------------------------------------- loop gains

def test_main_loop_gain_falls_as_one_pole_far_from_the_doublet():
    gain = main_loop_gain([1e6], gbw=100e6, px=400e6, unity=100e6, second=700e6)
    assert abs(gain[0]) == pytest.approx(100.0, rel=1e-3)
    assert math.degrees(np.angle(gain[0])) == pytest.approx(-90.0, abs=0.5)


def test_main_loop_gain_closes_to_the_papers_step_target():
    # H = L / (1 + L) tends to one at low frequency
    gain = main_loop_gain([1e3], gbw=100e6, px=400e6, unity=100e6, second=700e6)[0]
    assert abs(gain / (1 + gain)) == pytest.approx(1.0, abs=1e-4)


def test_booster_poles_recover_a_known_loop():
    unity, second, px = 120e6, 600e6, 1e9
    frequency = np.geomspace(1e6, 1e10, 4001)
    loop = unity / (1j * frequency * (1 + 1j * frequency / second) * (1 + 1j * frequency / px))
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    margin = 180 + math.degrees(np.angle(loop[np.argmin(np.abs(np.abs(loop) - 1))]))
    found_unity, found_second = booster_poles(crossing, margin, px)
    assert found_unity == pytest.approx(unity, rel=0.01)
    assert found_second == pytest.approx(second, rel=0.02)


def test_booster_poles_set_an_unresolved_second_pole_far_away():
    unity, second = booster_poles(100e6, 89.99, math.inf)
    assert second == pytest.approx(model_bench.OPEN_POLE * 100e6)
    assert unity == pytest.approx(100e6, rel=1e-3)


def test_booster_poles_refuse_a_loop_without_crossing():
    with pytest.raises(ModelBenchError):
        booster_poles(0.0, 60.0, 1e9)


def test_fit_recovers_gbw_and_px_of_a_model_loop():
    gbw, px, unity, second = 100e6, 600e6, 180e6, 500e6
    frequency = np.geomspace(1e5, 1e10, 401)
    gain = main_loop_gain(frequency, gbw, px, unity, second)
    # the booster loop as the loop bench would measure it
    booster = unity / (1j * frequency * (1 + 1j * frequency / second) * (1 + 1j * frequency / px))
    index = np.argmin(np.abs(np.abs(booster) - 1))
    crossing, margin = frequency[index], 180 + math.degrees(np.angle(booster[index]))
    main_index = np.argmin(np.abs(np.abs(gain) - 1))
    found = fit_main_loop(frequency, gain, frequency[main_index], crossing, margin)
    assert found[0] == pytest.approx(gbw, rel=0.02)
    assert found[1] == pytest.approx(px, rel=0.05)
    assert found[3] == pytest.approx(second, rel=0.1)


def test_fit_refuses_a_loop_at_the_edge_of_its_range():
    frequency = np.geomspace(1e5, 1e10, 401)
    gain = 100e6 / (1j * frequency)
    with pytest.raises(ModelBenchError):
        fit_main_loop(frequency, gain, 100e6, 100e6, 60.0)


# ---------------------------------------------------------------- tables

def write_table(path, rows):
    """rows of four numbers as an ngspice wrdata file."""
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))


def test_stage_loads_of_zero_keep_the_bench():
    beta, load, gbw, slowing = model_bench.with_stage_loads(100e6, 70e-15, 5e-3, 0.0, 0.0)
    assert beta == pytest.approx(2e-12 / 4.07e-12)
    assert load == pytest.approx(beta * 5e-3 / (2 * math.pi * 100e6))
    assert (gbw, slowing) == (pytest.approx(100e6), pytest.approx(1.0))


def test_stage_loads_slow_the_loop():
    # 0.3 pF on each output and 40 fF on each top plate, as the load bench reads them
    _, bench_load, _, _ = model_bench.with_stage_loads(100e6, 70e-15, 5e-3, 0.0, 0.0)
    beta, load, gbw, slowing = model_bench.with_stage_loads(100e6, 70e-15, 5e-3, 0.3e-12, 40e-15)
    assert beta == pytest.approx(2e-12 / 4.11e-12)
    # C_L = C_out + Cf (1 - beta) with C_out grown by 0.3 pF
    assert load - 2e-12 * (1 - beta) == pytest.approx(bench_load - 2e-12 * (1 - 2 / 4.07) + 0.3e-12)
    assert gbw == pytest.approx(beta * 5e-3 / (2 * math.pi * load))
    assert slowing == pytest.approx(bench_load / load)
    assert gbw < 0.95 * 100e6


def test_transfer_is_sorted_by_output(tmp_path):
    path = tmp_path / "transfer.txt"
    drive = np.linspace(-0.5, 0.5, 41)
    rows = [(0.0, 0.003, 0.0, 0.1)] + [(d, -2 * d, d, 1e-4 * d) for d in drive]
    write_table(path, rows)
    output, difference = model_bench.read_transfer(path)
    assert np.all(np.diff(output) > 0)
    assert output[0] == pytest.approx(-1.0)
    assert difference[0] == pytest.approx(5e-5)
    # the sweep's first point, off the curve, is left out
    assert len(output) == 41 and np.max(np.abs(difference)) < 1e-3


def test_garbled_transfer_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("0.1 0.2 0.1 x\n" * 30)
    with pytest.raises(ModelBenchError):
        model_bench.read_transfer(path)


def test_transfer_that_folds_back_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    rows = [(d, 1 - abs(d), d, d) for d in np.linspace(-0.5, 0.5, 41)]
    write_table(path, rows)
    with pytest.raises(ModelBenchError):
        model_bench.read_transfer(path)


def test_ron_table_skips_the_lift_and_sorts(tmp_path):
    path = tmp_path / "ron.txt"
    time = np.linspace(0, 50e-9, 101)
    voltage = np.where(time < 10e-9, 0.3, 0.3 + (time - 10e-9) / 40e-9 * 0.6)
    resistance = np.where(time < 10e-9, 1e4, 30 + 5 * voltage)
    write_table(path, zip(time, voltage, time, resistance))
    found_voltage, found_resistance = model_bench.read_ron(path)
    assert found_resistance.max() < 40
    assert found_voltage[0] >= 0.3 and np.all(np.diff(found_voltage) >= 0)


def test_short_ron_table_fails(tmp_path):
    path = tmp_path / "ron.txt"
    path.write_text("1e-8 0.3 1e-8 30\n" * 3)
    with pytest.raises(ModelBenchError):
        model_bench.read_ron(path)


# ---------------------------------------------------------------- header

def test_corner_values_read_temperature_and_references(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 105\n.param vdd=1.14\n.param vcm=0.57\n.param vrefp=0.82\n.param vrefn=0.32\n")
    values = model_bench.corner_values(header)
    assert values["temp_c"] == 105 and values["vrefp"] == 0.82 and values["vrefn"] == 0.32 and values["vcm"] == 0.57


def test_header_without_references_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    with pytest.raises(ModelBenchError):
        model_bench.corner_values(header)
