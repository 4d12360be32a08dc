# ----------------------------------------------------------------------
# test_model_bench.py     Parameter extraction of the model bench
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from laboost import loop, model_bench
from laboost.model_bench import ModelBenchError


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


# ---------------------------------------------------------------- technique ratios

def poles(px, p_second, n_second, gbw=100e6):
    return loop.Poles(gbw_hz=gbw, px_hz=px, p_unity_hz=90e6, p_second_hz=p_second, n_unity_hz=80e6,
                      n_second_hz=n_second)


@pytest.mark.parametrize("order", [(0, 4, 7), (7, 4, 0)])
def test_technique_takes_the_lowest_code_and_booster(order):
    fits = {0: poles(400e6, 900e6, 700e6), 4: poles(300e6, 650e6, 800e6), 7: poles(350e6, 1e9, 1e9)}
    gbw = {0: 100e6, 4: 100e6, 7: 120e6}
    px, second = model_bench.technique({code: fits[code] for code in order}, {code: gbw[code] for code in order})
    assert px == pytest.approx(2.9167, rel=1e-4)
    assert second == pytest.approx(6.5)


def test_technique_reads_each_code_against_its_own_gbw():
    # code 7's P_X is the highest, and its GBW higher still
    fits = {0: poles(300e6, 900e6, 900e6), 7: poles(330e6, 900e6, 900e6)}
    px, second = model_bench.technique(fits, {0: 100e6, 7: 150e6})
    assert px == pytest.approx(2.2)
    assert second == pytest.approx(6.0)


def test_booster_n_second_pole_counts():
    px, second = model_bench.technique({0: poles(400e6, 900e6, 450e6)}, {0: 100e6})
    assert second == pytest.approx(4.5)


@pytest.mark.parametrize("gbw", [{}, {0: 100e6}, {0: 100e6, 4: 100e6, 7: 100e6}, {0: 100e6, 4: 0.0}])
def test_technique_with_codes_or_gbw_amiss_fails(gbw):
    fits = {0: poles(400e6, 900e6, 700e6), 4: poles(300e6, 650e6, 800e6)}
    with pytest.raises(ModelBenchError):
        model_bench.technique(fits, gbw)


def test_technique_without_codes_fails():
    with pytest.raises(ModelBenchError):
        model_bench.technique({}, {})
