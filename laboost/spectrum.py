# ----------------------------------------------------------------------
# spectrum.py             FFT figures of a coherent sine record
# ----------------------------------------------------------------------
"""A record holds a whole number of cycles, prime to its length, so the tone
and every harmonic fall on single bins and no window is used. Harmonics are
folded into the first Nyquist zone."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .settle import worst

HARMONICS = range(2, 10)

# A coherent tone leaves its neighbour bins at the noise floor. A record off
# by a thousandth of a cycle already puts -60 dBc there, so that is refused.
LEAKAGE_DBC = -60.0

HEADER = ("n", "fs", "cycles")


class SpectrumError(Exception):
    """The record is not a whole, coherent sine record."""


@dataclass(frozen=True, eq=False)
class Record:
    samples: np.ndarray
    fs: float
    cycles: int


@dataclass(frozen=True, eq=False)
class Spectrum:
    power: np.ndarray
    cycles: int
    amplitude: float
    harmonics_dbc: dict
    harmonic_bins: dict
    sfdr_dbc: float
    spur_bin: int
    sndr_db: float


# ---------------------------------------------------------------- record files

def write_record(path, samples, fs, cycles):
    lines = [f"# n      = {len(samples)}", f"# fs     = {fs:.10g}", f"# cycles = {cycles}"]
    lines += [f"{value:.12e}" for value in samples]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """A Record from a file of '# key = value' header lines (n, fs, cycles) and one sample a line."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"{path}: {error}") from None
    header, samples = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            key, equals, value = text[1:].partition("=")
            key = key.strip()
            if not equals or key not in HEADER:
                raise SpectrumError(f"{path}:{number}: unknown header line '{text}'")
            if samples:
                raise SpectrumError(f"{path}:{number}: header line after the samples")
            header[key] = value.strip()
            continue
        try:
            value = float(text)
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a sample: '{text}'") from None
        if not math.isfinite(value):
            raise SpectrumError(f"{path}:{number}: sample is not finite")
        samples.append(value)

    missing = [key for key in HEADER if key not in header]
    if missing:
        raise SpectrumError(f"{path}: header has no {', '.join(missing)}")
    try:
        n, fs, cycles = int(header["n"]), float(header["fs"]), int(header["cycles"])
    except ValueError:
        raise SpectrumError(f"{path}: header values must be numbers: {header}") from None
    if len(samples) < n:
        raise SpectrumError(f"{path}: truncated, {len(samples)} of {n} samples")
    if len(samples) > n:
        raise SpectrumError(f"{path}: {len(samples)} samples, the header says {n}")
    return Record(np.array(samples), fs, cycles)


# ---------------------------------------------------------------- measurement

def folded(order, cycles, n):
    """Bin of a harmonic after folding into the first Nyquist zone."""
    position = order * cycles % n
    return min(position, n - position)


def decibels(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def analyse(samples, cycles):
    """Figures of a coherent record holding cycles periods of its tone."""
    samples = np.asarray(samples, float)
    n = len(samples)
    if samples.ndim != 1 or n < 16:
        raise SpectrumError("a record must be one-dimensional with 16 samples or more")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a sample that is not finite")
    if not 0 < cycles < n / 2 or math.gcd(cycles, n) != 1:
        raise SpectrumError(f"{cycles} cycles in {n} samples is not coherent: they must be coprime and below n / 2")

    # one-sided power in V^2, a sine of amplitude A gives A^2 / 2
    spectrum = np.abs(np.fft.rfft(samples) / n) ** 2
    spectrum[1:(n + 1) // 2] *= 2
    signal = spectrum[cycles]
    if signal <= 0:
        raise SpectrumError("the record holds no tone")
    if int(np.argmax(spectrum[1:])) + 1 != cycles:
        raise SpectrumError(f"the largest tone is not at bin {cycles}, so the record is not coherent")

    # harmonics
    bins = {order: folded(order, cycles, n) for order in HARMONICS}
    levels = {order: decibels(spectrum[place] / signal) for order, place in bins.items()}

    # leakage beside the tone
    for place in (cycles - 1, cycles + 1):
        if place not in bins.values() and decibels(spectrum[place] / signal) > LEAKAGE_DBC:
            raise SpectrumError(f"bin {place} is at {decibels(spectrum[place] / signal):.1f} dBc beside the tone, "
                                "so the record is not coherent")

    # spurs and noise
    others = spectrum.copy()
    others[0] = others[cycles] = 0.0
    spur = int(np.argmax(others))
    rest = others.sum()
    return Spectrum(
        power=spectrum,
        cycles=cycles,
        amplitude=math.sqrt(2 * signal),
        harmonics_dbc=levels,
        harmonic_bins=bins,
        sfdr_dbc=-decibels(others[spur] / signal),
        spur_bin=spur,
        sndr_db=-decibels(rest / signal),
    )


def analyse_record(record):
    return analyse(record.samples, record.cycles)


def worst_sfdr(found):
    """(name, SFDR) of the record with the smallest SFDR, from {name: SFDR in dBc}. A NaN is worst."""
    return worst(found, larger_is_worse=False)
