# ----------------------------------------------------------------------
# dcgain.py               Incremental DC gain from the dcgain sweeps
# ----------------------------------------------------------------------
"""Every figure is read from a least-squares line over +-10 mV of differential
output around 0, +0.5 and -0.5 V. The input difference is fitted against the
output, because the output is the well-resolved quantity of the two. The
sweeps run at each of the eight trim codes, since the tester may pick any,
all in one ngspice run."""

import math
import sys

import numpy as np

from . import probe, raw
from .spice import CODES, SimulationError, deck_from, run, signoff_files

WINDOW = 0.010
MIN_POINTS = 11
REACH = 0.8
RAW = "dcgain.raw"

POINTS = {"zero": 0.0, "high": 0.5, "low": -0.5}

NOMINAL = 4

# The fits need tighter tolerances than the sign-off header sets, so these
# options follow the header, where they win.
OPTIONS = ".options reltol=1e-6 vntol=1n"

# headroom devices of the OTA
STACKS = ["xm4", "xm5", "xm6", "xm7", "xm8", "xm9", "xm10", "xm11"]
OTHERS = ["xm1", "xm2", "xm3"]

# booster inputs, positive and negative
BOOSTERS = {"boost_p": ("v(xcore.xpp)", "v(xcore.xpn)"), "boost_n": ("v(xcore.xnp)", "v(xcore.xnn)")}

# tail and PMOS sources of the OTA
TAIL = "xm1"
SOURCES = ("xm4", "xm5")


class DcGainError(Exception):
    """The sweeps are missing, short or do not reach a fit window."""


def device(found, name, quantity):
    """The vector of one quantity of a role's device, from {role: probe}."""
    return f"v({found[name]}[{quantity}])"


def current_probes(text):
    """{role: probe of each finger} of the tail and the two PMOS sources, in either view of the core."""
    elements = probe.flatten(text)
    return {role: [probe.path("xcore", part) for part in probe.fingers(elements, role)] for role in (TAIL, *SOURCES)}


def saves(found, currents):
    cards = [f".save {found[name]}[vds] {found[name]}[vdss]" for name in [*OTHERS, *STACKS]]
    return cards + [f".save {name}[ids]" for names in currents.values() for name in names]


def sweeps(path):
    """Every DC plot of the file less its first point, joined into one set of points.

    Where the operating point converges only by ngspice's fallback (some samples at ss_cold), the first point of a
    sweep can hold that operating point, off the swept curve by some 75 uV of input and at another drive, so it is
    left out. Each fine sweep starts 2 mV of drive outside its fit window.
    """
    plots = [plot for plot in raw.read(path) if "dc" in plot.name.lower()]
    if not plots:
        raise DcGainError(f"{path}: no DC sweep")
    names = set(plots[0].vectors)
    for plot in plots[1:]:
        if set(plot.vectors) != names:
            raise DcGainError(f"{path}: the sweeps save different vectors")
    if any(len(plot.vectors[name]) < 2 for plot in plots for name in names):
        raise DcGainError(f"{path}: a sweep holds fewer than two points")
    return {name: np.concatenate([plot.vectors[name][1:] for plot in plots]) for name in names}


def vector(data, name):
    if name not in data:
        raise DcGainError(f"the sweeps have no vector {name}")
    return data[name]


def fit(output, values, centre, window=WINDOW):
    """(value at centre, slope) of a least-squares line over centre +- window."""
    offset = output - centre
    inside = np.abs(offset) <= window
    if np.count_nonzero(inside) < MIN_POINTS:
        raise DcGainError(f"{np.count_nonzero(inside)} points within {window * 1e3:g} mV of {centre:+g} V, "
                          f"at least {MIN_POINTS} needed")
    if offset[inside].min() > -REACH * window or offset[inside].max() < REACH * window:
        raise DcGainError(f"the points around {centre:+g} V do not span its fit window")
    slope, value = np.polyfit(offset[inside], values[inside], 1)
    return value, slope


def figures(data, probes, currents):
    """The bench's figures, in print order, from the joined sweeps, {role: probe} and current_probes."""
    output = vector(data, "v(outp)") - vector(data, "v(outn)")
    difference = vector(data, "v(topn)") - vector(data, "v(topp)")
    common = (vector(data, "v(outp)") + vector(data, "v(outn)")) / 2 - vector(data, "v(vcms)")
    found = {}

    # gain and offset
    # With mismatch the input difference can pass through a turning point near
    # full swing, so the incremental gain there may be negative. Its magnitude
    # sets the static error and is judged; the signed gain is printed beside it.
    gains = {}
    for point, centre in POINTS.items():
        value, slope = fit(output, difference, centre)
        if slope == 0:
            raise DcGainError(f"the input difference is flat at {centre:+g} V")
        gains[point] = 1 / slope
        if point == "zero":
            found["offset_mv"] = 1e3 * value
    for point, gain in gains.items():
        found[f"gain_{point}_db"] = 20 * math.log10(abs(gain))
    found["gain_swing_db"] = min(found["gain_high_db"], found["gain_low_db"])
    for point, gain in gains.items():
        found[f"gain_{point}_vv"] = gain

    # output common mode
    found["cm_mv"] = 1e3 * fit(output, common, POINTS["zero"])[0]
    found["cm_abs_mv"] = abs(found["cm_mv"])

    # saturation margins
    for name in [*STACKS, *OTHERS]:
        margin = vector(data, device(probes, name, "vds")) - vector(data, device(probes, name, "vdss"))
        for point, centre in POINTS.items():
            found[f"sat_{name}_{point}_mv"] = 1e3 * fit(output, margin, centre)[0]
    found["margin_zero_mv"] = min(found[f"sat_{name}_zero_mv"] for name in STACKS)
    found["margin_swing_mv"] = min(found[f"sat_{name}_{point}_mv"] for name in STACKS for point in ("high", "low"))

    # booster input offsets
    for booster, (positive, negative) in BOOSTERS.items():
        inputs = vector(data, positive) - vector(data, negative)
        found[f"{booster}_offset_mv"] = 1e3 * fit(output, inputs, POINTS["zero"])[0]

    # PMOS source current less tail current
    # The extractor writes drain and source in no fixed order, so each
    # finger's current counts by its magnitude.
    total = {role: fit(output, sum(np.abs(vector(data, f"i({name}[ids])")) for name in names), POINTS["zero"])[0]
             for role, names in currents.items()}
    found["source_margin_ua"] = 1e6 * (min(total[role] for role in SOURCES) - total[TAIL])
    return found


def summary(found):
    """Figures over the codes from {code: figures}.

    The gains, the common mode and the source margin are the worst over the
    codes, the gains and the source margin each with its code, and the
    saturation margins and booster offsets are those of the code with the
    lowest gain at +-0.5 V. The offset is the nominal code's.
    """
    if NOMINAL not in found:
        raise DcGainError(f"no figures at the nominal code {NOMINAL}")
    limiting = min(found, key=lambda code: found[code]["gain_swing_db"])
    result = dict(found[limiting])
    for name in ("gain_zero_db", "gain_swing_db"):
        code = min(found, key=lambda code: found[code][name])
        result[name] = found[code][name]
        result[name.replace("_db", "_code")] = code
    if "gain_zero_vv" in result:
        result["gain_zero_vv"] = found[result["gain_zero_code"]]["gain_zero_vv"]
    code = max(found, key=lambda code: found[code]["cm_abs_mv"])
    result.update(cm_mv=found[code]["cm_mv"], cm_abs_mv=found[code]["cm_abs_mv"])
    code = min(found, key=lambda code: found[code]["source_margin_ua"])
    result.update(source_margin_ua=found[code]["source_margin_ua"], source_margin_code=code)
    result["offset_mv"] = found[NOMINAL]["offset_mv"]
    for code, each in found.items():
        result[f"code{code}_gain_zero_db"] = each["gain_zero_db"]
        result[f"code{code}_gain_swing_db"] = each["gain_swing_db"]
    return result


def every_code(folder, probes, currents):
    """{code: figures} from one run of the deck, which writes each code's sweeps to its own folder."""
    for code in CODES:
        (folder / f"code{code}").mkdir(parents=True, exist_ok=True)
        (folder / f"code{code}" / RAW).unlink(missing_ok=True)
    deck = deck_from("dcgain.sp", folder, [OPTIONS, *saves(probes, currents)])
    run(deck)
    found = {}
    for code in CODES:
        try:
            found[code] = figures(sweeps(folder / f"code{code}" / RAW), probes, currents)
        except DcGainError as error:
            raise DcGainError(f"code {code}: {error}") from None
    return found


def main():
    try:
        _, netlist, folder = signoff_files()
        text = netlist.read_text()
        result = summary(every_code(folder, probe.probes(text), current_probes(text)))
    except (probe.ProbeError, SimulationError, raw.RawError, DcGainError) as error:
        sys.exit(f"dcgain: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
