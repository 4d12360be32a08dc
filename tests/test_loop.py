# ----------------------------------------------------------------------
# test_loop.py            Tests of the loop bench's figures over codes
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from laboost import loop
from laboost.loop import LoopError, analyses, summary
from laboost.spice import VALUE

CASES = tomllib.loads((Path(__file__).parent / "cases" / "loop.toml").read_text())


def log_text(code):
    """The printed lines of one code's log, in the order that the analyses print them."""
    lines = ["Circuit: * run at tt, 1.2 v, 27 c", f"cm_mv = {code['cm_mv']:.10e}"]
    lines += [f"sat_{name}_mv = {value:.10e}" for name, value in code["margins"].items()]
    for name in loop.LOOPS:
        margin, unity = code[name]
        lines += [f"{name}_deg = {margin:.10e}", f"{name}_unity_mhz = {unity:.10e}"]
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


@pytest.mark.parametrize("name", ["pm_deg", "boost_n_pm_unity_mhz", "boost_n_cm_pm_deg", "cm_mv", "sat_xm10_mv"])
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
    lines = analyses()
    assert lines[:3] == [".control", "set num_threads=1", "op"]
    assert "print cm_mv" in lines
    for name, kind in loop.STACKS.items():
        assert any(f"@n.xota.{name}.nsg13_lv_{kind}[vdss]" in line for line in lines)
    written = lines.index(f"wrdata {loop.MAIN_LOOP} magnitude phase")
    assert lines.index("print pm_deg pm_unity_mhz") < written < lines.index("* cm_pm")
