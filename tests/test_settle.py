# ----------------------------------------------------------------------
# test_settle.py          Tests of the raw reader and settling time
# ----------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from laboost import raw
from laboost.settle import SettleError, best, final_value, settling_time, worst

CASES = tomllib.loads((Path(__file__).parent / "cases" / "settle.toml").read_text())


def response(case, time):
    """The step response of a case, and its settling time to 1e-4 found by root bracketing."""
    after = np.clip(time - case["start_s"], 0, None)
    zeta = case["zeta"]
    if zeta == 0:
        shape = 1 - np.exp(-after / case["tau_s"])
        exact = case["tau_s"] * math.log(1e4)
    else:
        omega = 2 * math.pi * case["freq_hz"]
        if zeta == 1:
            shape = 1 - (1 + omega * after) * np.exp(-omega * after)
            error = lambda t: (1 + omega * t) * math.exp(-omega * t)
        else:
            damped = omega * math.sqrt(1 - zeta**2)
            phase = math.acos(zeta)
            envelope = lambda t: math.exp(-zeta * omega * t) / math.sqrt(1 - zeta**2)
            error = lambda t: envelope(t) * math.sin(damped * t + phase)
            shape = 1 - np.exp(-zeta * omega * after) / math.sqrt(1 - zeta**2) * np.sin(damped * after + phase)
        exact = last_exit(error, case["end_s"] - case["start_s"])
    return case["amplitude"] * shape, exact


def last_exit(error, span):
    """Latest time at which |error| = 1e-4, by a fine scan and bisection."""
    grid = np.linspace(0, span, 2_000_001)
    values = np.abs([error(t) for t in grid[::100]])
    index = np.flatnonzero(values > 1e-4)[-1] * 100
    low, high = grid[index], grid[min(index + 100, len(grid) - 1)]
    for _ in range(80):
        middle = (low + high) / 2
        inside = all(abs(error(t)) <= 1e-4 for t in np.linspace(middle, high, 50))
        low, high = (low, middle) if inside else (middle, high)
    return high


def write_raw(path, time, signal, binary=True):
    head = ("Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
            f"No. Points: {len(time)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n")
    if binary:
        path.write_bytes((head + "Binary:\n").encode() + np.column_stack([time, signal]).astype("<f8").tobytes())
    else:
        rows = "".join(f" {index}\t{t:.17e}\n\t{v:.17e}\n" for index, (t, v) in enumerate(zip(time, signal)))
        path.write_text(head + "Values:\n" + rows)


@pytest.mark.parametrize("case", CASES["step"], ids=[case["name"] for case in CASES["step"]])
@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_known_settling_time(tmp_path, case, binary):
    time = np.linspace(0, case["end_s"], case["points"])
    signal, exact = response(case, time)
    write_raw(tmp_path / "step.raw", time, signal, binary)
    plot = raw.last(tmp_path / "step.raw")
    found = settling_time(plot["time"], plot["v(out)"], case["start_s"], case["end_s"])
    # a final value read over the last ns moves the band slightly, so allow 20 ps
    assert found == pytest.approx(exact, abs=20e-12)


def test_edge_and_sign_matter():
    case = CASES["step"][0]
    time = np.linspace(0, case["end_s"], case["points"])
    signal, exact = response(case, time)
    late = settling_time(time, signal, case["start_s"] + 5e-9, case["end_s"], initial=0.0)
    assert late == pytest.approx(exact - 5e-9, abs=1e-11)
    assert settling_time(time, -signal, case["start_s"], case["end_s"]) == pytest.approx(exact, abs=1e-11)


def test_unsettled_window_is_infinite():
    case = CASES["step"][1]
    time = np.linspace(0, case["end_s"], case["points"])
    signal, exact = response(case, time)
    assert math.isinf(settling_time(time, signal, case["start_s"], case["start_s"] + exact * 0.6))


def tail_response(case, time):
    """A first-order step with a slow tail below the band, and its settling time to 1e-4 of the true final value."""
    after = np.clip(time - case["start_s"], 0, None)
    error = lambda t: case["amplitude"] * np.exp(-t / case["tau_s"]) + case["slow_v"] * np.exp(-t / case["slow_tau_s"])
    signal = case["amplitude"] - error(after)
    band = 1e-4 * (case["amplitude"] + case["slow_v"])
    low, high = 0.0, case["end_s"] - case["start_s"]
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > band else (low, middle)
    return signal, high


def test_late_final_window_finds_the_tail():
    case = CASES["tail"]
    time = np.linspace(0, case["end_s"], case["points"])
    signal, exact = tail_response(case, time)
    late = settling_time(time, signal, case["start_s"], case["end_s"], final_window=tuple(case["final_s"]))
    assert late == pytest.approx(exact, abs=20e-12)
    early = settling_time(time, signal, case["start_s"], case["early_s"])
    assert abs(early - exact) > 1e-9


def test_final_window_must_fit_the_record():
    case = CASES["tail"]
    time = np.linspace(0, case["end_s"], case["points"])
    signal, _ = tail_response(case, time)
    assert final_value(time, signal, (case["end_s"] - 1e-9, case["end_s"])) == pytest.approx(case["amplitude"], abs=1e-6)
    with pytest.raises(SettleError, match="outside the record"):
        final_value(time, signal, (case["end_s"] - 1e-9, case["end_s"] + 1e-9))
    with pytest.raises(SettleError, match="too few points"):
        final_value(time, signal, (100e-9, 100.001e-9))
    with pytest.raises(SettleError, match="after the start"):
        settling_time(time, signal, case["start_s"], case["end_s"], final_window=(0.0, 10e-9))


def test_worst_and_best_in_both_orders():
    values = CASES["picking"]["settle_ns"]
    for ordered in (values, dict(reversed(list(values.items())))):
        assert worst(ordered) == ("code2", 40.75)
        assert worst(ordered, larger_is_worse=False) == ("code1", 29.25)
        assert best(ordered) == ("code1", 29.25)
    assert worst(values | {"code3": math.nan})[0] == "code3"
    with pytest.raises(SettleError):
        best(values | {"code3": math.nan})


def test_truncated_file_fails(tmp_path):
    time = np.linspace(0, 1e-7, 1001)
    write_raw(tmp_path / "cut.raw", time, np.sin(time * 1e8))
    data = (tmp_path / "cut.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) - 100])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(tmp_path / "cut.raw")
    write_raw(tmp_path / "cut.txt", time, np.sin(time * 1e8), binary=False)
    text = (tmp_path / "cut.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[: len(text) // 2])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "cut.txt")


def test_garbled_file_fails(tmp_path):
    time = np.linspace(0, 1e-7, 101)
    write_raw(tmp_path / "bad.txt", time, np.cos(time * 1e8), binary=False)
    text = (tmp_path / "bad.txt").read_text()
    (tmp_path / "bad.txt").write_text(text.replace("\t5.0", "\t5.x0", 1).replace(" 50\t", " 5O\t", 1))
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(tmp_path / "bad.txt")
    write_raw(tmp_path / "bad.raw", time, np.cos(time * 1e8))
    data = (tmp_path / "bad.raw").read_bytes().replace(b"No. Points", b"No. Pints")
    (tmp_path / "bad.raw").write_bytes(data)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "bad.raw")
    with pytest.raises(raw.RawError, match="no such file"):
        raw.read(tmp_path / "missing.raw")


def test_record_with_a_nan_fails():
    time = np.linspace(0, 10e-9, 101)
    signal = np.where(time > 1e-9, 1.0, 0.0)
    signal[50] = np.nan
    with pytest.raises(SettleError):
        settling_time(time, signal, 1e-9, 10e-9)
