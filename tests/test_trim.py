# ----------------------------------------------------------------------
# test_trim.py            Tests of the trim bench's step figures
# ----------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from laboost import trim
from laboost.spice import printed
from laboost.settle import SettleError

CASE = tomllib.loads((Path(__file__).parent / "cases" / "trim.toml").read_text())["step"]


def error_after_flip(x):
    """Distance of the step from its final value, x seconds after the flip."""
    swing = CASE["after_v"] - CASE["before_v"]
    fast = np.exp(-x / CASE["tau_s"])
    return swing * fast + CASE["slow_v"] * (np.exp(-x / CASE["slow_tau_s"]) - fast)


def waveform(stop=trim.STOP):
    """The procedure phase and the step on the bench's own time axis."""
    time = np.linspace(0, stop, CASE["points"])
    out = np.zeros_like(time)
    procedure = time >= trim.PHASE_START
    out[procedure] = 0.5 - CASE["creep_v"] * np.exp(-(time[procedure] - trim.PHASE_START) / CASE["creep_tau_s"])
    before = (time >= trim.PHASE_START + 100e-9) & (time < trim.FLIP)
    out[before] = CASE["before_v"]
    after = time >= trim.FLIP
    out[after] = CASE["after_v"] - error_after_flip(time[after] - trim.FLIP)
    return time, out


def exact_settling():
    band = 1e-4 * (CASE["after_v"] - CASE["before_v"])
    low, high = 0.0, 100e-9
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if error_after_flip(middle) > band else (low, middle)
    return high


def test_procedure_difference():
    time, out = waveform()
    expected = CASE["creep_v"] * (math.exp(-30e-9 / CASE["creep_tau_s"]) - math.exp(-90e-9 / CASE["creep_tau_s"]))
    assert trim.procedure_difference(time, out) == pytest.approx(expected, rel=1e-4)


def test_settling_and_errors_after_the_flip():
    time, out = waveform()
    settle, errors = trim.step_figures(time, out)
    assert settle == pytest.approx(exact_settling(), abs=20e-12)
    assert set(errors) == {"err35_uv", "err45_uv"}
    assert errors["err35_uv"] == pytest.approx(error_after_flip(35e-9) * 1e6, abs=0.05)
    assert errors["err45_uv"] == pytest.approx(error_after_flip(45e-9) * 1e6, abs=0.05)
    # the tail keeps err45 well above what the fast pole alone leaves
    assert errors["err45_uv"] > 10 * CASE["after_v"] * 2 * math.exp(-45e-9 / CASE["tau_s"]) * 1e6


def test_final_window_lies_far_after_the_flip():
    assert trim.FINAL[0] - trim.FLIP >= 300e-9
    assert trim.FINAL[1] <= trim.STOP


def test_short_record_fails():
    time, out = waveform(stop=trim.FINAL[0] + 5e-9)
    with pytest.raises(SettleError, match="outside the record"):
        trim.step_figures(time, out)


def test_late_shift_counts():
    time, out = waveform()
    out = out + np.where(time > trim.FLIP + 200e-9, 300e-6, 0.0)
    settle, errors = trim.step_figures(time, out)
    assert settle == pytest.approx(200e-9, abs=0.1e-9)
    assert errors["err45_uv"] > 250


def test_source_margin_from_log():
    currents = {"xm1": ["tail0", "tail1"], "xm4": ["left0", "left1"], "xm5": ["right0", "right1"]}
    values = {"xm1": (0.29e-3, 0.28e-3), "xm4": (0.31e-3, -0.30e-3), "xm5": (0.305e-3, 0.30e-3)}
    lines = ["Measurements for Transient Analysis"]
    for role, pair in values.items():
        lines += [f"i_{role}_{index}{' ' * 12}=  {value:.6e} from=  1.050000e-07 to=  1.180000e-07"
                  for index, value in enumerate(pair)]
    log = "\n".join(lines)
    assert trim.source_margin(printed(log), currents) == pytest.approx(0.605e-3 - 0.57e-3)
    cards = trim.current_cards(currents)
    assert ".save tail1" in cards and any(card.startswith(".meas tran i_xm5_1 avg right1 from=") for card in cards)
    with pytest.raises(SettleError, match="i_xm5_1"):
        trim.source_margin(printed(log.replace("i_xm5_1", "i_xm5_9")), currents)


def test_current_probes_in_both_views(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt ota_core inp inn outp outn vcmfb vbn vbp vdd vss\n"
                         "xota inp inn outp outn xpp xpn vcmfb vbn vbp vdd vss ota\n.ends\n"
                         ".subckt ota inp inn outp outn xpp xpn vcmfb vbn vbp vdd vss\n"
                         "xm1 tail vbn vss vss sg13_lv_nmos w=1u l=1u\n"
                         "xm4 xpp vbp vdd vdd sg13_lv_pmos w=1u l=1u\n"
                         "xm5 xpn vbp vdd vdd sg13_lv_pmos w=1u l=1u\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt ota_core inp inn outp outn vcmfb vbn vbp vdd vss\n"
                         "x0 xota_tail vbn vss vss sg13_lv_nmos w=1u l=1u\n"
                         "x1 vss vbn xota_tail vss sg13_lv_nmos w=1u l=1u\n"
                         "x2 xpp vbp vdd vdd sg13_lv_pmos w=1u l=1u\n"
                         "x3 vdd vbp xpn vdd sg13_lv_pmos w=1u l=1u\n.ends\n")
    assert trim.current_probes(schematic)["xm4"] == ["@n.xdut.xcore.xota.xm4.nsg13_lv_pmos[ids]"]
    found = trim.current_probes(extracted)
    assert found["xm1"] == ["@n.xdut.xcore.x0.nsg13_lv_nmos[ids]", "@n.xdut.xcore.x1.nsg13_lv_nmos[ids]"]
    assert found["xm5"] == ["@n.xdut.xcore.x3.nsg13_lv_pmos[ids]"]
