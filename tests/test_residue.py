# ----------------------------------------------------------------------
# test_residue.py         Tests of the residue table reader
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from laboost import residue
from laboost.residue import ResidueError

CASE = tomllib.loads((Path(__file__).parent / "cases" / "residue.toml").read_text())["run"]


def expected_errors():
    """Error in uV of each cycle, offset of cycle 1 removed."""
    return [(held - CASE["held"][0] - (2 * vin - dec * ref)) * 1e6
            for vin, dec, ref, held in zip(CASE["in"], CASE["dec"], CASE["ref"], CASE["held"])]


def log_text(error_uv=None, extra=()):
    """A log in ngspice's batch layout, with the deck's own error_uv unless one is given."""
    if error_uv is None:
        error_uv = max(abs(error) for error in expected_errors()[1:])
    lines = ["", "Circuit: Laboost residue", "", "No. of Data Rows : 25231"]
    for name in ("in", "dec", "ref", "held"):
        lines += [f"{name}{cycle}{' ' * 16}=  {value:.9e}" for cycle, value in enumerate(CASE[name], 1)]
    lines += [*extra, f"error_uv = {error_uv:.9e}", f"error_out_uv = {error_uv * 0.9:.9e}",
              f"power_mw = {CASE['power_mw']:.9e}", ""]
    return "\n".join(lines)


def write_run(folder, text, corner="tt"):
    path = folder / "spec" / "residue" / f"{corner}_sample_0" / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_table_rows_and_worst():
    rows, worst = residue.table(residue.values(log_text()))
    assert [row[0] for row in rows] == [1, 2, 3, 4]
    assert [row[2] for row in rows] == [0, 1, 0, -1]
    for row, error in zip(rows, expected_errors()):
        assert row[5] == pytest.approx(error, abs=1e-6)
    assert rows[0][4] == 0.0
    assert worst == pytest.approx(max(abs(error) for error in expected_errors()[1:]), abs=1e-6)


def test_printed_table(tmp_path, capsys):
    write_run(tmp_path, log_text())
    residue.main([str(tmp_path), "tt"])
    printed = capsys.readouterr().out.split("\n")
    assert printed[1].split() == ["cycle", "input_v", "decision", "ideal_v", "held_v", "error_uv"]
    assert printed[3].split()[:3] == ["2", "+0.500", "+1"]
    assert any(line.startswith("power_mw = 2.1734") for line in printed)


def test_truncated_log_fails(tmp_path):
    text = log_text()
    write_run(tmp_path, text[: text.index("held3")])
    with pytest.raises(ResidueError, match="held3"):
        residue.main([str(tmp_path)])


def test_failed_measure_fails():
    with pytest.raises(ResidueError, match="failure"):
        residue.values(log_text(extra=["meas tran held4 failed!"]))
    with pytest.raises(ResidueError, match="failure"):
        residue.values(log_text(extra=["held4 = failed"]))


def test_disagreeing_error_fails():
    with pytest.raises(ResidueError, match="differs"):
        residue.table(residue.values(log_text(error_uv=12.0)))


def test_odd_decision_fails():
    text = log_text().replace(f"dec2{' ' * 16}=  1.000000000e+00", f"dec2{' ' * 16}=  5.000000000e-01")
    with pytest.raises(ResidueError, match="decision"):
        residue.table(residue.values(text))


def test_missing_or_doubled_run_fails(tmp_path):
    with pytest.raises(ResidueError, match="0 residue logs"):
        residue.main([str(tmp_path)])
    write_run(tmp_path, log_text())
    (tmp_path / "spec" / "residue" / "tt_sample_1").mkdir()
    (tmp_path / "spec" / "residue" / "tt_sample_1" / "run.log").write_text(log_text())
    with pytest.raises(ResidueError, match="2 residue logs"):
        residue.main([str(tmp_path)])
