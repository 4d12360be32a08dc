# ----------------------------------------------------------------------
# test_dcgain.py          Tests of the incremental DC gain fit
# ----------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from laboost import dcgain, probe, raw
from laboost.dcgain import DcGainError, device

CASES = tomllib.loads((Path(__file__).parent / "cases" / "dcgain.toml").read_text())["transfer"]
VCM = 0.6
VCMI = 0.62
EXTRACTED = (Path(__file__).parent / "cases" / "probe_extracted.spice").read_text()
PROBES = probe.probes(EXTRACTED)
CURRENTS = dcgain.current_probes(EXTRACTED)

# each finger's share of its role's current, and its sign, as the extractor orients it
SHARES = (0.7, -0.3)


def coefficients(case):
    """(b, c) of vid = offset + v / gain_zero + b v^2 + c v^3 with the case's gains at +-0.5 V."""
    high, low = 1 / case["gain_high"], 1 / case["gain_low"]
    return (high - low) / 2, ((high + low) / 2 - 1 / case["gain_zero"]) / 0.75


def vectors(case, output):
    b, c = coefficients(case)
    difference = case["offset_v"] + output / case["gain_zero"] + b * output**2 + c * output**3
    found = {
        "v(v-sweep)": output, "v(drv)": output,
        "v(outp)": VCM + case["common_v"] + output / 2, "v(outn)": VCM + case["common_v"] - output / 2,
        "v(topn)": VCMI + difference / 2, "v(topp)": VCMI - difference / 2, "v(vcms)": np.full_like(output, VCM),
        "v(xcore.xpp)": 1.0 + case["boost_p_v"] / 2 + 0.01 * output, "v(xcore.xpn)": 1.0 - case["boost_p_v"] / 2 + 0.01 * output,
        "v(xcore.xnp)": 0.2 + case["boost_n_v"] / 2 - 0.003 * output, "v(xcore.xnn)": 0.2 - case["boost_n_v"] / 2 - 0.003 * output,
    }
    for name, (zero, slope) in case["margins"].items():
        saturation = 0.15 + 0.02 * output
        found[device(PROBES, name, "vdss")] = saturation
        found[device(PROBES, name, "vds")] = saturation + zero + slope * output
    for role, (zero, slope) in case["currents"].items():
        for name, share in zip(CURRENTS[role], SHARES):
            found[f"i({name}[ids])"] = share * (zero + slope * output)
    return found


def write_raw(path, plots):
    """A binary raw file holding one DC plot for each {name: values}."""
    data = b""
    for plot in plots:
        names = list(plot)
        head = ("Title: test\nDate: none\nPlotname: DC transfer characteristic\nFlags: real\n"
                f"No. Variables: {len(names)}\nNo. Points: {len(plot[names[0]])}\nVariables:\n"
                + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
        data += head.encode() + np.column_stack([plot[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(data)


def sweeps_like_the_deck(case, fine=True):
    """A coarse sweep in 20 mV steps, then 1 mV steps over +-12 mV at each point, as benches/dcgain.sp runs them."""
    grids = [np.linspace(-0.56, 0.56, 57)]
    if fine:
        grids += [np.linspace(centre - 0.012, centre + 0.012, 25) for centre in (0.0, 0.5, -0.5)]
    return [vectors(case, grid) for grid in grids]


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_known_transfer(tmp_path, case):
    write_raw(tmp_path / "dcgain.raw", sweeps_like_the_deck(case))
    found = dcgain.figures(dcgain.sweeps(tmp_path / "dcgain.raw"), PROBES, CURRENTS)

    # gains and the lower side
    for point in ("zero", "high", "low"):
        assert found[f"gain_{point}_db"] == pytest.approx(20 * math.log10(abs(case[f"gain_{point}"])), abs=0.01)
        assert found[f"gain_{point}_vv"] == pytest.approx(case[f"gain_{point}"], rel=1e-3)
    lower = min(abs(case["gain_high"]), abs(case["gain_low"]))
    assert found["gain_swing_db"] == pytest.approx(20 * math.log10(lower), abs=0.01)
    assert found["offset_mv"] == pytest.approx(1e3 * case["offset_v"], abs=1e-4)

    # common mode, booster inputs
    assert found["cm_mv"] == pytest.approx(1e3 * case["common_v"], abs=1e-4)
    assert found["cm_abs_mv"] == pytest.approx(abs(1e3 * case["common_v"]), abs=1e-4)
    assert found["boost_p_offset_mv"] == pytest.approx(1e3 * case["boost_p_v"], abs=1e-4)
    assert found["boost_n_offset_mv"] == pytest.approx(1e3 * case["boost_n_v"], abs=1e-4)

    # saturation margins, and the least of the four stacks
    for name, (zero, slope) in case["margins"].items():
        for point, centre in dcgain.POINTS.items():
            assert found[f"sat_{name}_{point}_mv"] == pytest.approx(1e3 * (zero + slope * centre), abs=1e-4)
    assert found["margin_zero_mv"] == pytest.approx(found[f"sat_{case['least_zero']}_zero_mv"])
    name, point = case["least_swing"]
    assert found["margin_swing_mv"] == pytest.approx(found[f"sat_{name}_{point}_mv"])

    # the lower PMOS source less the tail
    currents = {role: zero for role, (zero, _) in case["currents"].items()}
    expected = currents[case["least_source"]] - currents["xm1"]
    assert min(currents["xm4"], currents["xm5"]) == currents[case["least_source"]]
    assert found["source_margin_ua"] == pytest.approx(1e6 * expected, abs=1e-3)


def test_false_first_points_are_left_out(tmp_path):
    # each sweep starts at an operating point off the curve, as ngspice's fallback leaves it at ss_cold
    case = CASES[0]
    plots = sweeps_like_the_deck(case)
    false = vectors(case, np.array([0.00287]))
    false["v(topn)"] = false["v(topn)"] + 37.5e-6
    false["v(topp)"] = false["v(topp)"] - 37.5e-6
    plots = [{name: np.concatenate([false[name], values]) for name, values in plot.items()} for plot in plots]
    write_raw(tmp_path / "dcgain.raw", plots)
    found = dcgain.figures(dcgain.sweeps(tmp_path / "dcgain.raw"), PROBES, CURRENTS)
    assert found["gain_zero_db"] == pytest.approx(20 * math.log10(abs(case["gain_zero"])), abs=0.01)
    assert found["offset_mv"] == pytest.approx(1e3 * case["offset_v"], abs=1e-4)


def test_cases_pick_both_sides():
    sides = {abs(case["gain_high"]) < abs(case["gain_low"]) for case in CASES}
    assert sides == {True, False}
    stacks = list(dcgain.STACKS)
    assert {0, len(stacks) - 1} <= {stacks.index(case["least_zero"]) for case in CASES}


def test_chord_would_fail(tmp_path):
    # the chord from zero to +0.5 V is well above the incremental gain there
    case = CASES[0]
    output = np.array([0.0, 0.5])
    difference = vectors(case, output)["v(topn)"] - vectors(case, output)["v(topp)"]
    chord = 20 * math.log10(0.5 / (difference[1] - difference[0]))
    assert chord > 20 * math.log10(case["gain_high"]) + 3


def test_swapped_inputs_flip_signs(tmp_path):
    case = CASES[0]
    plots = sweeps_like_the_deck(case)
    for plot in plots:
        plot["v(topn)"], plot["v(topp)"] = plot["v(topp)"], plot["v(topn)"]
    write_raw(tmp_path / "dcgain.raw", plots)
    found = dcgain.figures(dcgain.sweeps(tmp_path / "dcgain.raw"), PROBES, CURRENTS)
    assert found["offset_mv"] == pytest.approx(-1e3 * case["offset_v"], abs=1e-4)
    assert found["gain_zero_vv"] == pytest.approx(-case["gain_zero"], rel=1e-3)


def test_coarse_sweep_alone_fails(tmp_path):
    write_raw(tmp_path / "dcgain.raw", sweeps_like_the_deck(CASES[0], fine=False))
    with pytest.raises(DcGainError, match="points within"):
        dcgain.figures(dcgain.sweeps(tmp_path / "dcgain.raw"), PROBES, CURRENTS)


def test_missing_vector_fails(tmp_path):
    plots = sweeps_like_the_deck(CASES[0])
    for plot in plots:
        del plot["v(topp)"]
    write_raw(tmp_path / "dcgain.raw", plots)
    with pytest.raises(DcGainError, match="no vector v\\(topp\\)"):
        dcgain.figures(dcgain.sweeps(tmp_path / "dcgain.raw"), PROBES, CURRENTS)


def test_truncated_file_fails(tmp_path):
    write_raw(tmp_path / "dcgain.raw", sweeps_like_the_deck(CASES[0]))
    data = (tmp_path / "dcgain.raw").read_bytes()
    (tmp_path / "dcgain.raw").write_bytes(data[: len(data) - 200])
    with pytest.raises(raw.RawError, match="cut short"):
        dcgain.sweeps(tmp_path / "dcgain.raw")


def test_missing_device_vector_fails(tmp_path):
    plots = sweeps_like_the_deck(CASES[0])
    for plot in plots:
        del plot[device(PROBES, "xm9", "vds")]
    write_raw(tmp_path / "dcgain.raw", plots)
    with pytest.raises(DcGainError, match="x18.nsg13_lv_nmos\\[vds\\]"):
        dcgain.figures(dcgain.sweeps(tmp_path / "dcgain.raw"), PROBES, CURRENTS)


def test_saves_name_every_role():
    cards = dcgain.saves(PROBES, CURRENTS)
    assert len(cards) == len(probe.ROLES) + 6
    for role in probe.ROLES:
        assert f".save {PROBES[role]}[vds] {PROBES[role]}[vdss]" in cards
    for names in CURRENTS.values():
        for name in names:
            assert f".save {name}[ids]" in cards


def test_currents_of_every_finger():
    # two fingers a role in the reduced core, xm5's written source first
    assert set(CURRENTS) == {"xm1", "xm4", "xm5"}
    assert CURRENTS["xm1"] == ["@n.xcore.x2.nsg13_lv_nmos", "@n.xcore.x3.nsg13_lv_nmos"]
    assert CURRENTS["xm5"] == ["@n.xcore.x9.nsg13_lv_pmos", "@n.xcore.x10.nsg13_lv_pmos"]


def test_missing_current_vector_fails(tmp_path):
    plots = sweeps_like_the_deck(CASES[0])
    for plot in plots:
        del plot[f"i({CURRENTS['xm4'][1]}[ids])"]
    write_raw(tmp_path / "dcgain.raw", plots)
    with pytest.raises(DcGainError, match="x8.nsg13_lv_pmos\\[ids\\]"):
        dcgain.figures(dcgain.sweeps(tmp_path / "dcgain.raw"), PROBES, CURRENTS)


def test_run_outside_signoff_exits(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit) as stop:
        dcgain.main()
    assert "run this bench through signoff" in str(stop.value.code)
    assert capsys.readouterr().out == ""


def code_figures(gain_zero, gain_swing, cm_mv, offset_mv=0.0, margin=10.0, source=20.0):
    return {"gain_zero_db": gain_zero, "gain_swing_db": gain_swing, "cm_mv": cm_mv, "cm_abs_mv": abs(cm_mv),
            "offset_mv": offset_mv, "margin_zero_mv": margin, "source_margin_ua": source}


@pytest.mark.parametrize("order", [(0, 4, 7), (7, 4, 0)])
def test_summary_takes_the_worst_code(order):
    figures = {0: code_figures(95.0, 84.0, 1.0, margin=30.0, source=12.0),
               4: code_figures(88.0, 82.0, -3.0, offset_mv=1.5, source=-2.5),
               7: code_figures(83.5, 79.5, 2.0, margin=-4.0, source=8.0)}
    found = dcgain.summary({code: figures[code] for code in order})
    assert (found["gain_zero_db"], found["gain_zero_code"]) == (83.5, 7)
    assert (found["gain_swing_db"], found["gain_swing_code"]) == (79.5, 7)
    assert (found["cm_mv"], found["cm_abs_mv"]) == (-3.0, 3.0)
    assert found["offset_mv"] == 1.5
    assert found["margin_zero_mv"] == -4.0
    assert (found["source_margin_ua"], found["source_margin_code"]) == (-2.5, 4)
    assert found["code0_gain_zero_db"] == 95.0 and found["code4_gain_swing_db"] == 82.0


def test_summary_splits_the_worst_rows():
    found = dcgain.summary({4: code_figures(81.0, 75.0, 0.5), 7: code_figures(84.0, 73.0, 0.2)})
    assert (found["gain_zero_db"], found["gain_zero_code"]) == (81.0, 4)
    assert (found["gain_swing_db"], found["gain_swing_code"]) == (73.0, 7)


def test_summary_needs_the_nominal_code():
    with pytest.raises(DcGainError, match="nominal"):
        dcgain.summary({0: code_figures(90.0, 80.0, 0.1), 7: code_figures(85.0, 78.0, 0.1)})


# ---------------------------------------------------------------- one run of every code

def signoff_run(tmp_path, monkeypatch, written):
    """Figures of every code, where the deck's run writes the sweeps of each code in written, scaled by code."""
    (tmp_path / "run").mkdir(exist_ok=True)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))

    def fake_run(deck):
        for code in written:
            case = dict(CASES[0], gain_zero=CASES[0]["gain_zero"] / (1 + code))
            write_raw(deck.parent / f"code{code}" / "dcgain.raw", sweeps_like_the_deck(case))
        return {}

    monkeypatch.setattr(dcgain, "run", fake_run)
    return dcgain.every_code(tmp_path / "run", PROBES, CURRENTS)


def test_every_code_reads_its_own_sweeps(tmp_path, monkeypatch):
    found = signoff_run(tmp_path, monkeypatch, dcgain.CODES)
    assert list(found) == list(dcgain.CODES)
    for code, figures in found.items():
        assert figures["gain_zero_vv"] == pytest.approx(CASES[0]["gain_zero"] / (1 + code), rel=1e-3)


def test_code_without_sweeps_fails(tmp_path, monkeypatch):
    with pytest.raises(raw.RawError, match="code5/dcgain.raw: no such file"):
        signoff_run(tmp_path, monkeypatch, [code for code in dcgain.CODES if code != 5])


def test_sweeps_of_an_earlier_run_are_not_read(tmp_path, monkeypatch):
    stale = tmp_path / "run" / "code6"
    stale.mkdir(parents=True)
    write_raw(stale / "dcgain.raw", sweeps_like_the_deck(CASES[0]))
    with pytest.raises(raw.RawError, match="code6/dcgain.raw: no such file"):
        signoff_run(tmp_path, monkeypatch, [code for code in dcgain.CODES if code != 6])


def test_deck_steps_through_every_code():
    deck = (Path(__file__).parent.parent / "benches" / "dcgain.sp").read_text()
    loops = [line.split()[2:] for line in deck.split("\n") if line.split()[:2] == ["foreach", "code"]]
    assert loops == [[str(code) for code in dcgain.CODES]]
