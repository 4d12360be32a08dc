# ----------------------------------------------------------------------
# test_spectrum.py        Tests of the FFT measurement and record reader
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from laboost import spectrum
from laboost.spectrum import SpectrumError


def tone(n, cycles, amplitude=0.5, tones=(), offset=0.0, noise=0.0, seed=3):
    """A coherent sine with extra tones given as (bin, dBc, phase)."""
    phase = 2 * math.pi * np.arange(n) / n
    signal = offset + amplitude * np.sin(cycles * phase + 0.4)
    for place, level, angle in tones:
        signal += amplitude * 10 ** (level / 20) * np.sin(place * phase + angle)
    return signal + np.random.default_rng(seed).normal(0, noise, n) if noise else signal


# ---------------------------------------------------------------- measurement

def test_known_harmonics_folded_near_nyquist():
    # 2039 cycles: 2nd at 4078 folds to 18, 3rd at 6117 to 2021, 5th at 10195 to 2003
    samples = tone(4096, 2039, tones=[(4078, -90, 1.0), (6117, -70, 0.3), (10195, -80, 2.0)], offset=3e-3)
    found = spectrum.analyse(samples, 2039)
    assert found.harmonic_bins[2] == 18 and found.harmonic_bins[3] == 2021 and found.harmonic_bins[5] == 2003
    assert found.harmonics_dbc[2] == pytest.approx(-90, abs=0.1)
    assert found.harmonics_dbc[3] == pytest.approx(-70, abs=0.1)
    assert found.harmonics_dbc[5] == pytest.approx(-80, abs=0.1)
    assert found.harmonics_dbc[4] < -200
    assert found.amplitude == pytest.approx(0.5, rel=1e-6)
    assert found.sfdr_dbc == pytest.approx(70, abs=0.1)
    assert found.spur_bin == 2021


def test_known_harmonics_low_tone():
    samples = tone(1024, 101, amplitude=0.2, tones=[(303, -75, 0.0), (606, -85, 1.0)])
    found = spectrum.analyse(samples, 101)
    assert found.harmonic_bins[3] == 303 and found.harmonic_bins[6] == 418
    assert found.harmonics_dbc[3] == pytest.approx(-75, abs=0.1)
    assert found.harmonics_dbc[6] == pytest.approx(-85, abs=0.1)
    assert found.amplitude == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("spur, expected", [(-65, (65, 1000)), (-72, (70, 2021))])
def test_sfdr_picks_the_largest_spur(spur, expected):
    """A spur off the harmonics wins when it is the largest, and a large DC never counts."""
    samples = tone(4096, 2039, tones=[(6117, -70, 0.0), (1000, spur, 0.5)], offset=0.05)
    found = spectrum.analyse(samples, 2039)
    assert (found.sfdr_dbc, found.spur_bin) == (pytest.approx(expected[0], abs=0.1), expected[1])


def test_sndr_of_white_noise():
    sigma = 50e-6
    found = spectrum.analyse(tone(4096, 2039, noise=sigma), 2039)
    assert found.sndr_db == pytest.approx(10 * math.log10(0.5**2 / 2 / sigma**2), abs=0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sfdr_in_both_orders(order):
    items = [("tt", 78.4), ("ss_hot", 72.1), ("ff_cold", 75.0)][::order]
    assert spectrum.worst_sfdr(dict(items)) == ("ss_hot", 72.1)


def test_worst_sfdr_takes_a_missing_value_as_worst():
    name, value = spectrum.worst_sfdr({"tt": 78.4, "ss_hot": math.nan, "ff_cold": 70.0})
    assert name == "ss_hot" and math.isnan(value)


# ---------------------------------------------------------------- refused records

def test_rejects_a_non_coherent_tone():
    n = 4096
    samples = 0.5 * np.sin(2 * math.pi * 2039.01 * np.arange(n) / n)
    with pytest.raises(SpectrumError, match="coherent"):
        spectrum.analyse(samples, 2039)


@pytest.mark.parametrize("cycles", [2038, 0, 2048, 2100])
def test_rejects_cycles_that_are_not_coprime_or_in_range(cycles):
    with pytest.raises(SpectrumError):
        spectrum.analyse(tone(4096, 2039), cycles)


def test_rejects_a_tone_at_another_bin():
    with pytest.raises(SpectrumError):
        spectrum.analyse(tone(4096, 2039), 2029)


# ---------------------------------------------------------------- record files

def test_record_round_trip(tmp_path):
    samples = tone(256, 127, tones=[(381, -70, 0.0)])
    spectrum.write_record(tmp_path / "record.txt", samples, 10e6, 127)
    record = spectrum.read_record(tmp_path / "record.txt")
    assert (len(record.samples), record.fs, record.cycles) == (256, 10e6, 127)
    assert spectrum.analyse_record(record).harmonics_dbc[3] == pytest.approx(-70, abs=0.1)


def good_lines():
    return ["# n      = 64", "# fs     = 1e7", "# cycles = 31"] + [f"{value:.9f}" for value in tone(64, 31)]


@pytest.mark.parametrize("change", ["truncated", "long", "garbled", "nan", "no_cycles", "unknown_key", "late_header",
                                    "bad_n"])
def test_rejects_a_broken_file(tmp_path, change):
    lines = good_lines()
    if change == "truncated":
        lines = lines[:-1]
    elif change == "long":
        lines.append("0.0")
    elif change == "garbled":
        lines[20] = lines[20][:4] + "x" + lines[20][5:]
    elif change == "nan":
        lines[20] = "nan"
    elif change == "no_cycles":
        del lines[2]
    elif change == "unknown_key":
        lines.insert(0, "# window = hann")
    elif change == "late_header":
        lines.append("# n = 64")
    elif change == "bad_n":
        lines[0] = "# n      = sixty-four"
    (tmp_path / "record.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SpectrumError):
        spectrum.read_record(tmp_path / "record.txt")


def test_good_file_reads(tmp_path):
    (tmp_path / "record.txt").write_text("\n".join(good_lines()) + "\n")
    assert len(spectrum.read_record(tmp_path / "record.txt").samples) == 64


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpectrumError):
        spectrum.read_record(tmp_path / "absent.txt")
