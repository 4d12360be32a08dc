# ----------------------------------------------------------------------
# test_loop.py            Tests of the loop bench's figures over codes
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from laboost import loop, probe
from laboost.loop import LoopError, analyses, open_core, summary
from laboost.spice import VALUE

CASES = tomllib.loads((Path(__file__).parent / "cases" / "loop.toml").read_text())
SCHEMATIC = (Path(__file__).parent / "cases" / "probe_schematic.spice").read_text()
EXTRACTED = (Path(__file__).parent / "cases" / "probe_extracted.spice").read_text()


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
    found = probe.probes(EXTRACTED)
    lines = analyses(found)
    assert lines[:3] == [".control", "set num_threads=1", "op"]
    assert "print cm_mv" in lines
    for name in loop.STACKS:
        assert any(f"{found[name]}[vdss]" in line for line in lines)
        assert f"print sat_{name}_mv" in lines
    written = lines.index(f"wrdata {loop.MAIN_LOOP} magnitude phase")
    assert lines.index("print pm_deg pm_unity_mhz") < written < lines.index("* cm_pm")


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
