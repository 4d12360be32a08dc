# ----------------------------------------------------------------------
# tool.py                 Runs one outside tool with a log
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path


def run_tool(command, folder, timeout_s, log, error, env=None):
    """Run command in folder with its output in log; returns the output, or raises error on a failure."""
    if not shutil.which(command[0]):
        raise error(f"{command[0]} is not installed or not on PATH")
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        log.write_text(output if isinstance(output, str) else output.decode(errors="replace"))
        raise error(f"{Path(command[0]).name} did not finish within {timeout_s} s; see {log}") from None
    log.write_text(done.stdout)
    if done.returncode:
        errors = [line for line in done.stdout.splitlines() if re.search(r"error|fatal", line, re.I)]
        raise error(f"{Path(command[0]).name} exited with code {done.returncode}"
                    f"{': ' + errors[0].strip() if errors else ''}; see {log}")
    return done.stdout
