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

from . import probe, raw
from .settle import SettleError, best, final_value, settling_time, value_at
from .spice import SimulationError, WORKERS, deck_from, every_code, run, signoff_files


# procedure timing
PHASE_START = 170e-9
EARLY_READ = PHASE_START + 30e-9
LATE_READ = PHASE_START + 90e-9

# the 1 V step, with its final value read over 310 to 330 ns after the flip
FLIP = 350e-9
STOP = 680e-9
FINAL = (660e-9, 680e-9)
CHECKS = {"err35_uv": 35e-9, "err45_uv": 45e-9}

# quiet end of the warm-up amplify phase, zero output
QUIET = (105e-9, 118e-9)
CORE = "xdut.xcore"
TAIL = "xm1"
SOURCES = ("xm4", "xm5")

# tolerances of the normal and the check runs
# The check tightens the absolute tolerances ten times and halves the step
# limit, and leaves reltol at the header's 1e-4. It compares procedure
# differences alone, so its run stops after the late read.
TIGHT = (".options vntol=0.1n abstol=1e-13 chgtol=1e-15",
         f".param stop={(LATE_READ + 5e-9) * 1e9:.0f}n tmax=50p")


def current_probes(netlist):
    """{role: drain current probe of each finger} of the tail and the two PMOS sources, in either view of the core."""
    elements = probe.flatten(netlist.read_text())
    return {role: [f"{probe.path(CORE, part)}[ids]" for part in probe.fingers(elements, role)]
            for role in (TAIL, *SOURCES)}


def current_cards(currents):
    """Cards that save each finger's current and print its mean over the quiet window as i_ROLE_N."""
    cards = []
    for role, names in currents.items():
        for index, name in enumerate(names):
            cards += [f".save {name}", f".meas tran i_{role}_{index} avg {name} from={QUIET[0]:g} to={QUIET[1]:g}"]
    return cards


def source_margin(printed, currents):
    """The smaller PMOS source current less the tail current, each summed over its fingers, from the run's figures."""
    total = {}
    for role, names in currents.items():
        wanted = [f"i_{role}_{index}" for index in range(len(names))]
        missing = [name for name in wanted if name not in printed]
        if missing:
            raise SettleError(f"the run printed no {', '.join(missing[:3])}")
        total[role] = sum(abs(printed[name]) for name in wanted)
    return min(total[role] for role in SOURCES) - total[TAIL]


def procedure_difference(time, out):
    return abs(value_at(time, out, LATE_READ) - value_at(time, out, EARLY_READ))


def step_figures(time, out):
    """Settling time of the 1 V step in s, and the distance from the final value at each check time in uV."""
    final = final_value(time, out, FINAL)
    try:
        settle = settling_time(time, out, FLIP, STOP, final_window=FINAL)
    except SettleError:
        settle = math.inf
    errors = {name: abs(value_at(time, out, FLIP + after) - final) * 1e6 for name, after in CHECKS.items()}
    return settle, errors


def one_code(code, folder, currents):
    """Figures of one code from a whole run."""
    deck = deck_from("trim_step.sp", folder, [f".param code={code}", *current_cards(currents)])
    printed = run(deck)
    plot = raw.last(deck.parent / "trim_step.raw")
    time, out = plot["time"], plot["v(voutp)"] - plot["v(voutn)"]
    settle, errors = step_figures(time, out)
    margin = source_margin(printed, currents)
    return {"difference": procedure_difference(time, out), "settle": settle, "margin": margin, **errors}


def tight_difference(code, folder):
    deck = deck_from("trim_step.sp", folder, [f".param code={code}", *TIGHT])
    run(deck)
    plot = raw.last(deck.parent / "trim_step.raw")
    return procedure_difference(plot["time"], plot["v(voutp)"] - plot["v(voutn)"])


def main():
    _, netlist, folder = signoff_files()
    currents = current_probes(netlist)
    found = every_code(lambda code: one_code(code, folder / f"code{code}", currents))

    # every code, as the tester and the bench see it
    print("code  difference_uv  settle_ns  err35_uv  err45_uv  margin_ua")
    for code, each in found.items():
        print(f"{code:4d}  {each['difference'] * 1e6:13.2f}  {each['settle'] * 1e9:9.3f}  {each['err35_uv']:8.1f}"
              f"  {each['err45_uv']:8.1f}  {each['margin'] * 1e6:9.2f}")
    differences = {code: each["difference"] for code, each in found.items()}
    settles = {code: each["settle"] for code, each in found.items()}
    picked, _ = best(differences)
    fastest, fastest_settle = best(settles)

    # the chosen code at 10 MS/s, beside the two leading codes at tighter tolerance
    leading = sorted(differences, key=differences.get)[:2]
    with ThreadPoolExecutor(WORKERS) as pool:
        residue = pool.submit(run, deck_from("residue.sp", folder / "residue", [f".param code={picked}"]))
        checks = {code: pool.submit(tight_difference, code, folder / f"tight{code}") for code in leading}
        tight = {code: check.result() for code, check in checks.items()}
        figures = residue.result()
    print("tight rerun: " + ", ".join(f"code {code} {value * 1e6:.2f} uV" for code, value in tight.items()))
    if best(tight)[0] != picked:
        sys.exit(f"trim: the pick moves from code {picked} to {best(tight)[0]} at tighter tolerance")
    if "error_uv" not in figures:
        sys.exit("trim: the 10 MS/s run printed no error_uv")

    print(f"code = {picked}")
    print(f"settle_ns = {settles[picked] * 1e9:.4f}")
    print(f"gap_ns = {(settles[picked] - fastest_settle) * 1e9:.4f}")
    print(f"best_code = {fastest}")
    print(f"err35_uv = {found[picked]['err35_uv']:.2f}")
    print(f"err45_uv = {found[picked]['err45_uv']:.2f}")
    print(f"source_margin_ua = {min(each['margin'] for each in found.values()) * 1e6:.3f}")
    print(f"error_uv = {figures['error_uv']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SettleError, raw.RawError, probe.ProbeError, OSError) as error:
        sys.exit(f"trim: {error}")
