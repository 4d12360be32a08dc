# ----------------------------------------------------------------------
# trim.py                 Tester trim procedure for the booster current
# ----------------------------------------------------------------------
"""Runs as a tester would: for each code the amplify phase is stretched to
100 ns with +0.5 V in and D = +1, the output is read 30 and 90 ns after the
clock falls, and the code with the smallest difference is kept. The same
transient then flips the decision to make the 1 V step whose settling time
is the code's figure. One 10 MS/s run follows at the chosen code."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

from . import raw
from .settle import SettleError, best, settling_time, value_at
from .spice import SimulationError, deck_from, run, signoff_files

CODES = range(8)
WORKERS = 2

# procedure timing
PHASE_START = 470e-9
EARLY_READ = PHASE_START + 30e-9
LATE_READ = PHASE_START + 90e-9

# the 1 V step
FLIP = 650e-9
STEP_END = 720e-9

# tolerances of the normal and the check runs
# The check tightens the absolute tolerances ten times. reltol stays at 1e-5,
# because the stage's operating point does not converge at 1e-6.
NORMAL = ()
TIGHT = (".options vntol=0.1n abstol=1e-13 chgtol=1e-15",)


def one_code(code, folder, tolerance=NORMAL):
    """(procedure difference in V, settling time of the 1 V step in s) of one code."""
    deck = deck_from("trim_step.sp", folder, [f".param code={code}", *tolerance])
    run(deck)
    plot = raw.last(deck.parent / "trim_step.raw")
    time, out = plot["time"], plot["v(voutp)"] - plot["v(voutn)"]
    difference = abs(value_at(time, out, LATE_READ) - value_at(time, out, EARLY_READ))
    try:
        settle = settling_time(time, out, FLIP, STEP_END)
    except SettleError:
        settle = math.inf
    return difference, settle


def main():
    _, _, folder = signoff_files()
    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(CODES, pool.map(lambda code: one_code(code, folder / f"code{code}"), CODES)))

    # every code, as the tester and the bench see it
    print("code  difference_uv  settle_ns")
    for code, (difference, settle) in found.items():
        print(f"{code:4d}  {difference * 1e6:13.2f}  {settle * 1e9:9.3f}")
    differences = {code: difference for code, (difference, _) in found.items()}
    settles = {code: settle for code, (_, settle) in found.items()}
    picked, _ = best(differences)
    fastest, fastest_settle = best(settles)

    # the two leading codes again at tighter tolerance
    leading = sorted(differences, key=differences.get)[:2]
    with ThreadPoolExecutor(WORKERS) as pool:
        tight = dict(zip(leading, pool.map(lambda code: one_code(code, folder / f"tight{code}", TIGHT)[0], leading)))
    print("tight rerun: " + ", ".join(f"code {code} {value * 1e6:.2f} uV" for code, value in tight.items()))
    if best(tight)[0] != picked:
        sys.exit(f"trim: the pick moves from code {picked} to {best(tight)[0]} at tighter tolerance")

    # the chosen code at 10 MS/s
    figures = run(deck_from("residue.sp", folder / "residue", [f".param code={picked}"]))
    if "error_uv" not in figures:
        sys.exit("trim: the 10 MS/s run printed no error_uv")

    print(f"code = {picked}")
    print(f"settle_ns = {settles[picked] * 1e9:.4f}")
    print(f"gap_ns = {(settles[picked] - fastest_settle) * 1e9:.4f}")
    print(f"best_code = {fastest}")
    print(f"error_uv = {figures['error_uv']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SettleError, raw.RawError) as error:
        sys.exit(f"trim: {error}")
