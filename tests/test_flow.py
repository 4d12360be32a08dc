# ----------------------------------------------------------------------
# test_flow.py            Tests of the ctrl flow report readers
# ----------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from laboost import flow
from laboost.flow import FlowError, edge_figures, judge, parse_path, parse_route_log, parse_timing, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing.txt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()

# a routed SPEF of three nets, typed in: a port net with a pin, a port net alone, an inner net
ROUTED_SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "ctrl"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 CLK
*2 P2
*3 clock_0

*PORTS
CLK I
P2 O

*D_NET *1 0.00211763
*CONN
*P CLK I
*I *40:A_N I *D sg13g2_nand2b_1
*CAP
1 CLK 0.00105882
2 *40:A_N 0.00105882
*RES
1 CLK *40:A_N 48.8154
*END

*D_NET *2 0.0033212
*CONN
*P P2 O
*CAP
1 P2 0.0033212
*END

*D_NET *3 0.0031405
*CONN
*CAP
1 *3:1 0.0031405
*END
"""


def block(name):
    """One figure-path block of the typed timing report, with its mark line."""
    start = TIMING.index(f"figure-path {name} ")
    end = TIMING.index("figure-", start + 1)
    return TIMING[start:end]


# ---------------------------------------------------------------- known answers

def test_slacks():
    slacks, _ = parse_timing(TIMING)
    assert slacks == {"max": 1.494, "min": 0.965}


def test_path_delay_counts_from_launch():
    assert parse_path(block("p2_fall_on_rise")).delay_ns == pytest.approx(1.410, abs=1e-9)
    assert parse_path(block("p2_rise_on_fall")).delay_ns == pytest.approx(2.410, abs=1e-9)
    assert parse_path(block("SELP_rise")).delay_ns == pytest.approx(0.710, abs=1e-9)
    assert parse_path(block("SELP_fall")).delay_ns == pytest.approx(0.410, abs=1e-9)


def test_edge_figures():
    _, paths = parse_timing(TIMING)
    figures = edge_figures(paths)
    assert figures["p2_fall_to_p1_rise"] == pytest.approx(0.700, abs=1e-6)
    assert figures["p1_fall_to_p2_rise"] == pytest.approx(1.120, abs=1e-6)
    assert figures["p1e_lead"] == pytest.approx(0.860, abs=1e-6)
    assert figures["break_before_make"] == pytest.approx(0.230, abs=1e-6)


def test_shared_cells_are_credited_once():
    _, paths = parse_timing(TIMING)
    late, early = paths["p2_fall_on_rise"][1], paths["p1_rise_on_rise"][1]
    assert flow.shared_ns(late, early) == pytest.approx(0.100, abs=1e-9)
    assert flow.shared_ns(paths["SELZ_fall"][1], paths["SELN_rise"][1]) == 0.0


def test_swapped_edges_change_the_figure():
    _, paths = parse_timing(TIMING)
    assert flow.gap(paths, "p1_rise_on_rise", "p2_fall_on_rise") > 0
    with pytest.raises(FlowError, match="max path, min expected"):
        flow.gap(paths, "p2_fall_on_rise", "p1_rise_on_rise")


def test_route_violations_are_the_last_count():
    assert parse_route_log(ROUTE) == 0
    assert parse_route_log(ROUTE.rsplit("[INFO DRT-0195] Start 1st", 1)[0]) == 2


# ---------------------------------------------------------------- worst and limits

@pytest.mark.parametrize("values", [[0.245, 0.965], [0.965, 0.245]])
def test_worst_over_corners(values):
    assert worst(values, "min") == 0.245


def test_worst_needs_a_value():
    with pytest.raises(FlowError, match="no corner"):
        worst([], "min")


def test_judge():
    figures = {"p1e_lead_fast_ns": 0.30, "break_before_make_slow_ns": 0.299, "setup_slack_ns": 0.1,
               "p2_fall_to_p1_rise_slow_ns": 0.7}
    assert judge(figures) == ["break_before_make_slow_ns = 0.299 ns is under 0.3 ns"]


# ---------------------------------------------------------------- missing or garbled

def test_report_cut_short():
    with pytest.raises(FlowError, match="stops before its end"):
        parse_timing(TIMING.replace("figure-end", ""))


def test_missing_slack():
    with pytest.raises(FlowError, match="no worst min slack"):
        parse_timing(TIMING.replace("worst slack min 0.965\n", ""))


def test_garbled_slack():
    with pytest.raises(FlowError, match="unreadable worst max slack"):
        parse_timing(TIMING.replace("worst slack max 1.494", "worst slack max 1.4x4"))


def test_path_not_found():
    text = TIMING.replace(block("SELN_fall"), "figure-path SELN_fall max\nNo paths found.\n\n")
    with pytest.raises(FlowError, match="SELN_fall: no input external delay"):
        parse_timing(text)


def test_path_without_arrival():
    text = TIMING.replace(block("p1_rise_on_rise"),
                          block("p1_rise_on_rise").replace("data arrival time", "data arrival"))
    with pytest.raises(FlowError, match="p1_rise_on_rise: no data arrival time"):
        parse_timing(text)


def test_missing_path():
    text = TIMING.replace(block("p2_rise_on_fall"), "")
    _, paths = parse_timing(text)
    with pytest.raises(FlowError, match="no path p2_rise_on_fall"):
        edge_figures(paths)


def test_tool_error_in_report():
    text = TIMING.replace("figure-end", "figure-error _5_ takes 0 plus_late and 1 plus inputs\nfigure-end")
    with pytest.raises(FlowError, match="has an error"):
        parse_timing(text)


def test_route_log_without_count():
    with pytest.raises(FlowError, match="no 'Number of violations' line"):
        parse_route_log(ROUTE.replace("DRT-0199", "DRT-0000"))


def test_route_log_garbled_count():
    with pytest.raises(FlowError, match="unreadable violation count"):
        parse_route_log(ROUTE.replace("Number of violations = 0.", "Number of violations = none."))


# ---------------------------------------------------------------- runner

def test_no_flow_home(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, "-m", "laboost.flow"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
    assert "setup_slack_ns" not in done.stdout


# ---------------------------------------------------------------- frozen cells

SYNTHESISED = """
  sg13g2_nor2_1 _0_ (
    .A(DEC_HI),
  sg13g2_dlygate4sd2_1 u_delay_plus (
    .A(plus),
  sg13g2_buf_8 u_drive_p2 (
"""


def test_unchanged_cells():
    routed = """ sg13g2_nor2_1 _0_ (.A(DEC_HI),
 sg13g2_dlygate4sd2_1 u_delay_plus (.A(plus),
 sg13g2_buf_8 u_drive_p2 (.A(phase_2),
 sg13g2_fill_2 FILLER_0_0 ();
"""
    assert flow.cell_changes(SYNTHESISED, routed) == []


def test_changed_cells():
    routed = """ sg13g2_nor2_1 _0_ (.A(DEC_HI),
 sg13g2_buf_16 u_drive_p2 (.A(phase_2),
 sg13g2_buf_1 rebuffer3 (.A(plus),
"""
    assert flow.cell_changes(SYNTHESISED, routed) == [
        "u_delay_plus removed", "rebuffer3 (sg13g2_buf_1) added", "u_drive_p2 sg13g2_buf_8 became sg13g2_buf_16"]


def test_no_cells_read():
    with pytest.raises(FlowError, match="no kit cell"):
        flow.cell_changes("module ctrl();\nendmodule\n", "")


# ---------------------------------------------------------------- routed SPICE

def routed_spice():
    spec = importlib.util.spec_from_file_location("routed_spice", ROOT / "flow/routed_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GATES = """* ----------------------------------------------------------------------
* ctrl.spice              Gate netlist of ctrl in kit cells
* ----------------------------------------------------------------------
.subckt ctrl CLK P2 VDD VSS
Xu_clock_gate clock_0 CLK VDD VDD VSS sg13g2_nand2b_1
Xu_drive_p2 P2 clock_0 VDD VSS sg13g2_buf_8
.ends ctrl
"""


def test_spef_capacitance():
    nets = routed_spice().net_capacitance(ROUTED_SPEF)
    assert nets == pytest.approx({"CLK": 2.11763e-15, "P2": 3.3212e-15, "clock_0": 3.1405e-15}, rel=1e-9)


def test_routed_netlist():
    module = routed_spice()
    lines = module.routed(GATES, module.net_capacitance(ROUTED_SPEF))
    assert "Cwire_2 clock_0 VSS 3.1405f" in lines
    assert lines[-1] == ".ends ctrl"


def test_spef_net_not_in_netlist():
    module = routed_spice()
    with pytest.raises(module.SpefError, match="not in the netlist: clock_0"):
        module.routed(GATES.replace("clock_0", "clock_x"), {"clock_0": 1e-15})


def test_spef_without_unit():
    module = routed_spice()
    with pytest.raises(module.SpefError, match="C_UNIT"):
        module.net_capacitance(ROUTED_SPEF.replace("*C_UNIT 1 PF", ""))
