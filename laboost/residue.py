# ----------------------------------------------------------------------
# residue.py              Residue table of the 10 MS/s run
# ----------------------------------------------------------------------
"""Reads the log of benches/residue.sp and prints one row per cycle: the
input as sampled, the decision, the ideal output 2 vin - D (VREFP - VREFN),
the output held by the next stage with cycle 1's offset removed, and the
error between the two. Run as python3 -m laboost.residue OUT [CORNER],
where OUT is the folder given to signoff sim."""

import math
import sys
from pathlib import Path

from .spice import FAILURE, printed

CYCLES = (1, 2, 3, 4)
OFFSET_CYCLE = 1
PER_CYCLE = ("in", "dec", "ref", "held")
FIGURES = ("error_uv", "power_mw")

# the error_uv that the deck prints against the table's own, in uV
# ngspice prints measures to seven digits, 0.05 uV at 0.5 V, and the table
# adds up to four of them.
AGREEMENT_UV = 0.3


class ResidueError(Exception):
    """The log is missing, cut short or does not agree with itself."""


def values(text):
    """{name: value} of the printed lines; a failed measure or error line is fatal."""
    for line in text.split("\n"):
        if FAILURE.search(line):
            raise ResidueError(f"the run reports a failure: {line.strip()}")
    return printed(text)


def table(found):
    """Rows (cycle, input V, decision, ideal V, held V, error uV) and the worst error in uV."""
    needed = [f"{name}{cycle}" for cycle in CYCLES for name in PER_CYCLE] + list(FIGURES)
    missing = [name for name in needed if name not in found]
    if missing:
        raise ResidueError(f"the log has no {', '.join(missing)}")
    rows = []
    for cycle in CYCLES:
        decision = found[f"dec{cycle}"]
        if abs(decision - round(decision)) > 0.05 or round(decision) not in (-1, 0, 1):
            raise ResidueError(f"cycle {cycle}: decision {decision:g} is not -1, 0 or +1")
        decision = round(decision)
        ideal = 2 * found[f"in{cycle}"] - decision * found[f"ref{cycle}"]
        held = found[f"held{cycle}"] - found[f"held{OFFSET_CYCLE}"]
        rows.append((cycle, found[f"in{cycle}"], decision, ideal, held, (held - ideal) * 1e6))
    worst = max(abs(row[5]) for row in rows if row[0] != OFFSET_CYCLE)
    if not math.isclose(worst, found["error_uv"], abs_tol=AGREEMENT_UV):
        raise ResidueError(f"the table's worst error {worst:.3f} uV differs from error_uv = {found['error_uv']:.3f}")
    return rows, worst


def render(rows, found):
    lines = ["cycle  input_v  decision  ideal_v    held_v     error_uv"]
    for cycle, vin, decision, ideal, held, error in rows:
        note = "  offset" if cycle == OFFSET_CYCLE else ""
        sign = f"{decision:+d}" if decision else "0"
        lines.append(f"{cycle:5d}  {vin:+7.3f}  {sign:>8}  {ideal:+9.6f}  {held:+9.6f}  {error:+9.2f}{note}")
    lines.append(f"error_uv = {found['error_uv']:.2f}")
    lines.append(f"power_mw = {found['power_mw']:.4f}")
    return "\n".join(lines)


def log_of(out, corner):
    folder = Path(out) / "spec" / "residue"
    logs = sorted(folder.glob(f"{corner}/run.log")) + sorted(folder.glob(f"{corner}_sample_*/run.log"))
    if len(logs) != 1:
        raise ResidueError(f"{out}: {len(logs)} residue logs at {corner}, one expected")
    return logs[0]


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit("usage: python3 -m laboost.residue OUT [CORNER]")
    corner = arguments[1] if len(arguments) == 2 else "tt"
    log = log_of(arguments[0], corner)
    found = values(log.read_text(errors="replace"))
    rows, _ = table(found)
    print(f"residue cycles at {corner} ({log})")
    print(render(rows, found))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ResidueError as error:
        sys.exit(f"residue: {error}")
