# ----------------------------------------------------------------------
# spice.py                Runs project decks under a sign-off header
# ----------------------------------------------------------------------

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def cores():
    """Cores that this process may run on, by its affinity mask where the system keeps one."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


# trim codes, and the simulations that a command bench runs at once
# signoff counts a command bench as one job, so the bench runs a quarter of
# the cores at once, at least one, as the Makefile reckons its jobs.
CODES = range(8)
WORKERS = max(1, cores() // 4)

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*{NUMBER}\s*$")
MEASURED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*{NUMBER}\s+(?:from|at|targ|trig)=")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                     r"^\s*\w+\s*=\s*failed|meas.*failed!")


class SimulationError(Exception):
    """ngspice did not finish a run cleanly."""


def signoff_files():
    """The header and netlist that the sign-off command hands over."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def deck_from(bench, folder, after=(), netlist=None):
    """A copy of a bench deck in folder, with the sign-off header and netlist and the given lines at its end.

    The header comes last, so its corner parameters win over the deck's defaults.
    """
    header, given, _ = signoff_files()
    netlist = netlist or given
    lines = (ROOT / "benches" / bench).read_text().split("\n")
    body = [re.sub(r"^\.include\s+(\S+)", lambda match: f".include {(ROOT / 'benches' / match[1]).resolve()}", line)
            for line in lines[1:] if line.strip().lower() != ".end"]
    text = "\n".join([lines[0], f".include {netlist}", *body, f".include {header}", *after, ".end", ""])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / bench
    path.write_text(text)
    return path


def printed(text):
    """{name: value} of the lines that a run printed, .meas results of a transient included."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line) or MEASURED.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run(deck, timeout_s=3600):
    """Run ngspice in the deck's folder; return {name: value} of the lines it printed."""
    return run_logged(deck, timeout_s)[0]


def run_logged(deck, timeout_s=3600):
    """Run ngspice in the deck's folder; return {name: value} of the lines it printed, and its log."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=timeout_s, env=os.environ | {"OMP_NUM_THREADS": "1"})
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} ran past {timeout_s} s") from None
    text = log.read_text(errors="replace")
    failed = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if done.returncode or failed:
        raise SimulationError(f"{deck}: {failed[0] if failed else f'exit code {done.returncode}'}; see {log}")
    return printed(text), text


def every_code(function, codes=CODES, workers=WORKERS):
    """{code: function(code)} over the trim codes, with workers simulations at once."""
    with ThreadPoolExecutor(workers) as pool:
        return dict(zip(codes, pool.map(function, codes)))
