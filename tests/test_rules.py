# ----------------------------------------------------------------------
# test_rules.py           Tests of the latch-up and spacing script
# ----------------------------------------------------------------------

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES_DIR = Path(__file__).parent / "cases" / "rules"
CASES = tomllib.loads((CASES_DIR / "cases.toml").read_text())
LINE = re.compile(r"^(\S+)\s.*?\s([\d.]+) um\s+(\d+) violations\s+(?:farthest|closest)\s+(\S+)")

PAIRS = [(f"{case['layer'].lower()}_{index}", case["layer"], rule)
         for case in CASES["pair"] for index, rule in enumerate(case["rule"])]


def python_exe():
    """The interpreter with KLayout's module, as the Makefile and CI export it."""
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set, so the rule script cannot run")
    return path


def run(gds, **environment):
    env = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), **environment}
    env = {key: value for key, value in env.items() if value is not None}
    return subprocess.run([python_exe(), str(ROOT / "layout" / "rules.py"), str(gds)],
                          capture_output=True, text=True, env=env, timeout=120)


def report(result):
    """{(layer, space): (violations, figure)} of every line, all lines parsed."""
    lines = result.stdout.splitlines()
    found = {}
    for line in lines:
        match = LINE.match(line)
        assert match, f"unparsed line: {line!r}"
        name, space, count, figure = match.groups()
        found[(name, space)] = (int(count), figure)
    assert len(found) == 12, result.stdout + result.stderr
    return found


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    subprocess.run([python_exe(), str(CASES_DIR / "make_cases.py"), str(folder)], check=True, timeout=120)
    return folder


# ---------------------------------------------------------------- LU.b

@pytest.mark.parametrize("case", CASES["tie"], ids=lambda case: case["name"])
def test_tie_reach(cases, case):
    result = run(cases / f"{case['name']}.gds")
    found = report(result)
    count, figure = found[("LU.b", "20.00")]
    assert result.returncode == (1 if case["fails"] else 0), result.stdout
    assert (count > 0) == case["fails"]
    assert float(figure) == pytest.approx(case["farthest"], abs=0.003)
    assert all(count == 0 for key, (count, _) in found.items() if key[0] != "LU.b")


# ---------------------------------------------------------------- wide metal

@pytest.mark.parametrize("name, layer, rule", PAIRS, ids=[name for name, *_ in PAIRS])
def test_wide_spacing(cases, name, layer, rule):
    result = run(cases / f"{name}.gds")
    found = report(result)
    failing = {key for key, (count, _) in found.items() if count}
    assert failing == ({(layer, rule)} if rule else set()), result.stdout
    assert result.returncode == (1 if rule else 0)
    assert found[("LU.b", "20.00")] == (0, "none")


# ---------------------------------------------------------------- errors

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2 and "cannot read" in result.stderr


def test_unreadable_file(tmp_path):
    (tmp_path / "text.gds").write_text("not a layout\n")
    result = run(tmp_path / "text.gds")
    assert result.returncode == 2 and "cannot read" in result.stderr


def test_empty_layout(cases):
    result = run(cases / "empty.gds")
    assert result.returncode == 2 and "no shapes" in result.stderr


@pytest.mark.parametrize("root", ["nokit", None])
def test_no_kit(cases, tmp_path, root):
    result = run(cases / "tie_axis_19.gds", PDK_ROOT=None if root is None else str(tmp_path / root))
    assert result.returncode == 2 and "no layer table" in result.stderr
