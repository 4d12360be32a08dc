# ----------------------------------------------------------------------
# test_logic.py           Tests of the logic bench runner
# ----------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from laboost import logic
from laboost.logic import LogicError, run_bench

ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = tomllib.loads((Path(__file__).parent / "cases" / "logic.toml").read_text())["output"]


def fake_tool(folder, name, body):
    """An executable shell script standing in for a simulator tool."""
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def fake_compiler(folder, code=0):
    """A compiler that writes an empty program to its -o argument and exits with code."""
    return fake_tool(folder, "fake_iverilog", f'while [ "$1" != "-o" ]; do shift; done\ntouch "$2"\nexit {code}')


def fake_simulator(folder, text, code=0, sleep_s=0):
    """A simulator that prints text and exits with code."""
    (folder / "bench_output.txt").write_text(text)
    return fake_tool(folder, "fake_vvp", f'sleep {sleep_s}\ncat "{folder / "bench_output.txt"}"\nexit {code}')


def fake_run(folder, text, simulator_code=0, compiler_code=0, sleep_s=0, run_timeout_s=logic.RUN_TIMEOUT_S):
    tools = folder / "tools"
    tools.mkdir(exist_ok=True)
    return run_bench(folder / "run", iverilog=fake_compiler(tools, compiler_code),
                     vvp=fake_simulator(tools, text, simulator_code, sleep_s), run_timeout_s=run_timeout_s)


# ---------------------------------------------------------------- parsing

@pytest.mark.parametrize("case", OUTPUTS, ids=[case["name"] for case in OUTPUTS])
def test_bench_output(case, tmp_path):
    if "error" in case:
        with pytest.raises(LogicError, match=case["error"].replace("$", r"\$")):
            fake_run(tmp_path, case["text"])
    else:
        _, found = fake_run(tmp_path, case["text"])
        assert found == case["figures"]


# ---------------------------------------------------------------- failure paths

def test_simulator_exit_code(tmp_path):
    with pytest.raises(LogicError, match="exited with code 3"):
        fake_run(tmp_path, OUTPUTS[0]["text"], simulator_code=3)


def test_compile_failure(tmp_path):
    with pytest.raises(LogicError, match="exited with code 1"):
        fake_run(tmp_path, OUTPUTS[0]["text"], compiler_code=1)


def test_simulator_time_out(tmp_path):
    with pytest.raises(LogicError, match="did not finish within 1 s"):
        fake_run(tmp_path, OUTPUTS[0]["text"], sleep_s=5, run_timeout_s=1)


def test_missing_simulator(tmp_path):
    with pytest.raises(LogicError, match="not installed"):
        run_bench(tmp_path, vvp="vvp-not-installed-here")


def test_no_figures_without_tools(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, "-m", "laboost.logic"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "not installed" in done.stderr
    assert "failures" not in done.stdout and "reset_unknown" not in done.stdout


# ---------------------------------------------------------------- delays

def test_sdf_covers_every_cell(tmp_path):
    text = logic.write_sdf(tmp_path / "ctrl.sdf").read_text()
    instances = logic.INSTANCE.findall(logic.DESIGN.read_text())
    assert text.count("(CELL ") == len(instances)
    assert "(INSTANCE u_clock_gate)" in text and "(IOPATH A_N Y " in text


# ---------------------------------------------------------------- real bench

def test_real_bench(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "laboost.logic"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "failures = 0" in lines
    assert "reset_unknown = 0" in lines
