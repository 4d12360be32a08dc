# ----------------------------------------------------------------------
# test_loop.py            Tests of the loop bench's figures over codes
# ----------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from laboost import loop, probe
from laboost.loop import LoopError, analyses, booster_poles, fit_main_loop, main_loop_gain, open_core, summary
from laboost.spice import VALUE

CASES = tomllib.loads((Path(__file__).parent / "cases" / "loop.toml").read_text())
SCHEMATIC = (Path(__file__).parent / "cases" / "probe_schematic.spice").read_text()
EXTRACTED = (Path(__file__).parent / "cases" / "probe_extracted.spice").read_text()


def log_text(code):
    """The printed lines of one code's log, in the order that the analyses print them."""
    lines = ["Circuit: * run at tt, 1.2 v, 27 c", f"cm_mv = {code['cm_mv']:.10e}"]
    lines += [f"sat_{name}_mv = {value:.10e}" for name, value in code["margins"].items()]
    for name in loop.LOOPS:
        margin, unity, gain = code[name]
        lines += [f"{name}_deg = {margin:.10e}", f"{name}_unity_mhz = {unity:.10e}", f"{name}_gain_db = {gain:.10e}"]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


def values(text):
    """{name: value} as laboost.spice.run reads a log."""
    return {match[1].lower(): float(match[2]) for match in map(VALUE.match, text.split("\n")) if match}


def every_code():
    return {index: values(log_text(code)) for index, code in enumerate(CASES["code"])}


def test_worst_over_codes():
    figures = summary(every_code())
    for name, value in CASES["expected"].items():
        assert figures[name] == pytest.approx(value), name


def test_ratios_of_each_code():
    found = every_code()
    for index, code in enumerate(CASES["code"]):
        for ratio, name in loop.RATIOS.items():
            assert loop.ratio_at(found[index], name) == pytest.approx(code[name][1] / code["pm"][1]), ratio


def test_worst_code_moves_with_the_codes():
    found = every_code()
    found[1]["pm_deg"] = 80.0
    found[0]["boost_p_cm_pm_deg"] = 50.0
    figures = summary(found)
    assert figures["pm_deg"] == 80.0
    assert figures["boost_cm_pm_deg"] == 50.0


@pytest.mark.parametrize("name", ["pm_deg", "boost_n_pm_unity_mhz", "boost_n_cm_pm_deg", "boost_p_pm_gain_db", "cm_mv",
                                  "sat_xm10_mv"])
def test_missing_figure_fails(name):
    found = every_code()
    del found[2][name]
    with pytest.raises(LoopError, match=f"code 2 gave no {name}"):
        summary(found)


def test_truncated_log_fails():
    found = every_code()
    text = log_text(CASES["code"][1])
    found[1] = values(text[: len(text) // 2])
    with pytest.raises(LoopError, match="code 1 gave no"):
        summary(found)


def test_main_loop_without_unity_fails():
    found = every_code()
    found[0]["pm_unity_mhz"] = 0.0
    with pytest.raises(LoopError, match="unity-gain"):
        summary(found)


def test_analyses_print_operating_point_and_write_main_loop():
    found = probe.probes(EXTRACTED)
    lines = analyses(found)
    assert lines[:3] == [".control", "set num_threads=1", "op"]
    assert "print cm_mv" in lines
    for name in loop.STACKS:
        assert any(f"{found[name]}[vdss]" in line for line in lines)
        assert f"print sat_{name}_mv" in lines
    written = lines.index(f"wrdata {loop.MAIN_LOOP} magnitude phase")
    assert lines.index("print pm_deg pm_unity_mhz pm_gain_db") < written < lines.index("* cm_pm")
    for name in loop.LOOPS:
        assert lines.index(f"let {name}_gain_db = magnitude[0]") < lines.index(f"print {name}_deg {name}_unity_mhz {name}_gain_db")


def test_gain_is_read_at_10_khz():
    # the sweep's first point stands for the DC gain
    assert loop.SWEEP.split()[:4] == ["ac", "dec", "40", "10k"]
    assert analyses(probe.probes(EXTRACTED)).count(loop.SWEEP) == 2 * len(loop.LOOPS)


def gates(text):
    """{device: gate} of the flat core in an opened netlist."""
    return {part.name: part.nodes[1] for part in probe.flatten(text) if part.kind}


def test_extracted_core_opens_at_the_named_nets():
    opened = gates(open_core(EXTRACTED))

    # boosting loops: every finger of the main cascodes, not the booster's sense gate
    for device in ("x11", "x12"):
        assert opened[device] == "gpp_g"
    for device, net in {"x13": "gpn_g", "x14": "gpn_g", "x15": "gnp_g", "x16": "gnp_g", "x17": "gnn_g"}.items():
        assert opened[device] == net
    assert opened["x24"] == "gpp"

    # booster common mode: the diode keeps its gate
    assert opened["x25"] == "xbp_cmc"
    assert opened["x26"] == opened["x27"] == "xbp_cmc_g"
    assert opened["x28"] == "xbn_cmc"
    assert opened["x29"] == opened["x30"] == "xbn_cmc_g"


def test_schematic_core_opens_the_same_way():
    text = open_core(SCHEMATIC)
    opened = gates(text)
    assert opened["xota_xm6"] == "gpp_g" and opened["xota_xm9"] == "gnn_g"
    assert opened["xbp_xmsa1"] == "gpp"
    assert opened["xbn_xmd"] == "xbn_cmc" and opened["xbn_xm11"] == "xbn_cmc_g"
    lines = text.split("\n")
    for source, net in [("vboostpp", "gpp"), ("vcmloopn", "xbn_cmc")]:
        assert f"{source} {net}_g {net} dc 0 ac 0" in lines
        assert f"i{source[1:]} 0 {net}_g dc 0 ac 0" in lines


def test_every_loop_source_is_in_the_core():
    lines = open_core(EXTRACTED).split("\n")
    for name, (sources, drivers, gates_) in loop.LOOPS.items():
        for source, driver, gate in zip(sources, drivers, gates_):
            if source.startswith("v.xcore."):
                local = source.removeprefix("v.xcore.")
                assert f"{local} {gate.removeprefix('xcore.')} {driver.removeprefix('xcore.')} dc 0 ac 0" in lines, name


def test_loop_that_cannot_be_opened_fails():
    text = "\n".join(line for line in EXTRACTED.split("\n") if line.split()[:1] not in (["X26"], ["X27"]))
    with pytest.raises(LoopError, match="xbp_cmc cannot be opened"):
        open_core(text)


# ---------------------------------------------------------------- pole fits

def booster_loop(frequency, unity, second, px):
    return unity / (1j * frequency * (1 + 1j * frequency / second) * (1 + 1j * frequency / px))


def crossing(frequency, gain):
    """(unity-gain frequency, phase margin) of a sampled loop gain."""
    index = np.argmin(np.abs(np.abs(gain) - 1))
    return frequency[index], 180 + math.degrees(np.angle(gain[index]))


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
    found_unity, found_second = booster_poles(*crossing(frequency, booster_loop(frequency, unity, second, px)), px)
    assert found_unity == pytest.approx(unity, rel=0.01)
    assert found_second == pytest.approx(second, rel=0.02)


def test_booster_poles_set_an_unresolved_second_pole_far_away():
    unity, second = booster_poles(100e6, 89.99, math.inf)
    assert second == pytest.approx(loop.OPEN_POLE * 100e6)
    assert unity == pytest.approx(100e6, rel=1e-3)


def test_booster_poles_refuse_a_loop_without_crossing():
    with pytest.raises(LoopError):
        booster_poles(0.0, 60.0, 1e9)


def test_fit_recovers_gbw_and_px_of_a_model_loop():
    gbw, px, unity, second = 100e6, 600e6, 180e6, 500e6
    frequency = np.geomspace(1e5, 1e10, 401)
    gain = main_loop_gain(frequency, gbw, px, unity, second)
    boost_unity, boost_pm = crossing(frequency, booster_loop(frequency, unity, second, px))
    found = fit_main_loop(frequency, gain, crossing(frequency, gain)[0], boost_unity, boost_pm)
    assert found[0] == pytest.approx(gbw, rel=0.02)
    assert found[1] == pytest.approx(px, rel=0.05)
    assert found[3] == pytest.approx(second, rel=0.1)


def test_fit_refuses_a_loop_at_the_edge_of_its_range():
    frequency = np.geomspace(1e5, 1e10, 401)
    gain = 100e6 / (1j * frequency)
    with pytest.raises(LoopError):
        fit_main_loop(frequency, gain, 100e6, 100e6, 60.0)


# ---------------------------------------------------------------- booster figures

def write_curve(path, frequency, gain):
    """A loop gain as the deck's wrdata writes it: f, dB, f, degrees."""
    rows = zip(frequency, 20 * np.log10(np.abs(gain)), frequency, np.degrees(np.angle(gain)))
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def known_code(tmp_path, name, second_p, second_n):
    """Printed figures and the main loop curve of one code whose boosters have the given second poles in Hz."""
    gbw, px, unity = 100e6, 600e6, 150e6
    frequency = np.geomspace(1e4, 1e10, 481)
    gain = main_loop_gain(frequency, gbw, px, unity, second_p)
    write_curve(tmp_path / name, frequency, gain)
    p_unity, p_pm = crossing(frequency, booster_loop(frequency, unity, second_p, px))
    n_unity, n_pm = crossing(frequency, booster_loop(frequency, 1.4 * unity, second_n, math.inf))
    figures = {"pm_unity_mhz": crossing(frequency, gain)[0] / 1e6, "boost_p_pm_unity_mhz": p_unity / 1e6,
               "boost_p_pm_deg": p_pm, "boost_n_pm_unity_mhz": n_unity / 1e6, "boost_n_pm_deg": n_pm,
               "boost_p_pm_gain_db": 44.0, "boost_n_pm_gain_db": 41.0}
    return figures, tmp_path / name


def test_code_poles_recover_both_second_poles(tmp_path):
    figures, curve = known_code(tmp_path, "main_loop.txt", 500e6, 900e6)
    poles = loop.code_poles(figures, curve)
    assert poles.gbw_hz == pytest.approx(100e6, rel=0.02)
    assert poles.px_hz == pytest.approx(600e6, rel=0.05)
    assert poles.p_second_hz == pytest.approx(500e6, rel=0.1)
    assert poles.n_second_hz == pytest.approx(900e6, rel=0.05)


def test_booster_figures_of_each_code():
    found = every_code()
    poles = {code: loop.Poles(1e8, 6e8, 1e8, (5 + code) * 1e8, 1e8, (9 - code) * 1e8) for code in found}
    figures = loop.booster_figures(found, poles)
    for code, values in enumerate(CASES["code"]):
        for booster, name in loop.BOOSTERS.items():
            assert figures[f"{booster}_gain_db_code{code}"] == values[name][2]
            assert figures[f"{booster}_fu_mhz_code{code}"] == values[name][1]
        assert figures[f"boost_p_pf2_mhz_code{code}"] == pytest.approx(100 * (5 + code))
        assert figures[f"boost_n_pf2_mhz_code{code}"] == pytest.approx(100 * (9 - code))
    assert figures["boost_gain_min_db"] == CASES["expected_boosters"]["boost_gain_min_db"]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_lowest_booster_gain_in_either_booster(order):
    found = every_code()
    poles = {code: loop.Poles(1e8, 6e8, 1e8, 5e8, 1e8, 9e8) for code in found}
    found[2]["boost_n_pm_gain_db"] = 35.0
    figures = loop.booster_figures({code: found[code] for code in order}, poles)
    assert figures["boost_gain_min_db"] == 35.0


def test_missing_main_loop_curve_fails(tmp_path):
    figures, _ = known_code(tmp_path, "main_loop.txt", 500e6, 900e6)
    with pytest.raises(LoopError, match="missing.txt"):
        loop.code_poles(figures, tmp_path / "missing.txt")


def test_garbled_main_loop_curve_fails(tmp_path):
    figures, curve = known_code(tmp_path, "main_loop.txt", 500e6, 900e6)
    lines = curve.read_text().split("\n")
    curve.write_text("\n".join(lines[:200] + [lines[200][:20]] + lines[201:]))
    with pytest.raises(LoopError):
        loop.code_poles(figures, curve)
