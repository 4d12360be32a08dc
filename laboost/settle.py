# ----------------------------------------------------------------------
# settle.py               Settling time and worst-case picking
# ----------------------------------------------------------------------

import math

import numpy as np


class SettleError(Exception):
    """The waveform cannot give a settling time."""


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise SettleError(f"{when:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, signal))


def final_value(time, signal, window):
    """Mean of signal over window = (from, to), which must lie inside the record and hold two points."""
    first, last = window
    if not time[0] <= first < last <= time[-1]:
        raise SettleError(f"final window {first:.4g} to {last:.4g} s lies outside the record")
    inside = (time >= first) & (time <= last)
    if inside.sum() < 2:
        raise SettleError("too few points in the final window")
    return float(np.mean(signal[inside]))


def settling_time(time, signal, start, end, tolerance=1e-4, final_span=1e-9, hold=5e-9, initial=None,
                  final_window=None):
    """Time from start until signal stays within tolerance x step of its final value up to end.

    The final value is the mean over final_window, or else over the last final_span before end, and the step is
    measured from initial, or from the value at start. The band must hold for at least hold seconds before end, or
    the record is too short to tell.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise SettleError("time and signal must be equal one-dimensional records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise SettleError("the record holds a value that is not a finite number")
    if not time[0] <= start < end <= time[-1]:
        raise SettleError(f"window {start:.4g} to {end:.4g} s lies outside the record")
    if final_window is None:
        final_window = (end - final_span, end)
    if final_window[0] <= start:
        raise SettleError("the final window must lie after the start")
    final = final_value(time, signal, final_window)
    window = (time >= start) & (time <= end)
    step = final - (value_at(time, signal, start) if initial is None else initial)
    if step == 0:
        raise SettleError("the window holds no step")
    band = abs(step) * tolerance
    times, error = time[window], np.abs(signal[window] - final)
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times):
        return math.inf
    # crossing into the band between the last sample outside and the next
    t0, t1, e0, e1 = times[last], times[last + 1], error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1)
    if end - crossing < hold:
        return math.inf
    return float(crossing - start)


def worst(values, larger_is_worse=True):
    """(key, value) of the worst entry of a mapping. A missing value or NaN is worst of all."""
    if not values:
        raise SettleError("nothing to pick from")

    def badness(item):
        value = item[1]
        if value is None or math.isnan(value):
            return math.inf
        return value if larger_is_worse else -value

    return max(values.items(), key=badness)


def best(values):
    """(key, value) of the smallest entry. A NaN is an error, since it may hide the best."""
    if not values:
        raise SettleError("nothing to pick from")
    if any(value is None or math.isnan(value) for value in values.values()):
        raise SettleError("a value is missing, so the best cannot be told")
    return min(values.items(), key=lambda item: item[1])
