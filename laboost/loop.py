# ----------------------------------------------------------------------
# loop.py                 Loop bench at every trim code
# ----------------------------------------------------------------------
"""Loop gains by double injection at one cut: T = (Tv Ti - 1) / (Tv + Ti + 2).
Tv = -V(driver side) / V(gate side) with a series voltage, and Ti = I(into the
driver) / I(into the gate side) with a shunt current."""

import dataclasses
import math
import re
import sys

import numpy as np

from . import probe
from .spice import SimulationError, deck_from, every_code, run, signoff_files


# loop, sources (one, or a differential pair), driver and gate nodes
LOOPS = {
    "pm": (["vmainp", "vmainn"], ["topn", "topp"], ["topn_g", "topp_g"]),
    "cm_pm": (["vcmfbp"], ["vcmfb"], ["vcmfb_g"]),
    "boost_p_pm": (["v.xcore.vboostpp", "v.xcore.vboostpn"], ["xcore.gpp", "xcore.gpn"], ["xcore.gpp_g", "xcore.gpn_g"]),
    "boost_n_pm": (["v.xcore.vboostnp", "v.xcore.vboostnn"], ["xcore.gnp", "xcore.gnn"], ["xcore.gnp_g", "xcore.gnn_g"]),
    "boost_p_cm_pm": (["v.xcore.vcmloopp"], ["xcore.xbp_cmc"], ["xcore.xbp_cmc_g"]),
    "boost_n_cm_pm": (["v.xcore.vcmloopn"], ["xcore.xbn_cmc"], ["xcore.xbn_cmc_g"]),
}
FIGURES = {"pm_deg": ["pm"], "cm_pm_deg": ["cm_pm"], "boost_pm_deg": ["boost_p_pm", "boost_n_pm"],
           "boost_cm_pm_deg": ["boost_p_cm_pm", "boost_n_cm_pm"]}

# cuts in the flat core: net, break source, block whose gates move
# Each boosting loop opens at the gates of the main cascodes, so the
# booster's own sense gates on that net stay on its driver side. Each
# booster common-mode loop opens at the gates on CMC, all but the diode's.
CUTS = {
    "gpp": ("vboostpp", "ota"), "gpn": ("vboostpn", "ota"),
    "gnp": ("vboostnp", "ota"), "gnn": ("vboostnn", "ota"),
    "xbp_cmc": ("vcmloopp", "booster_p"), "xbn_cmc": ("vcmloopn", "booster_n"),
}

# booster loops against the main loop, by unity-gain frequency
RATIOS = {"ratio_p": "boost_p_pm", "ratio_n": "boost_n_pm"}

# boosters by their boosting loop
BOOSTERS = {"boost_p": "boost_p_pm", "boost_n": "boost_n_pm"}

# The loop gain at the sweep's first point, 10 kHz, stands for the DC gain.
SWEEP = "ac dec 40 10k 10g"

# main loop fit: band around the unity-gain frequency, and search grids
FIT_BAND = (0.1, 4.0)
GBW_GRID = np.geomspace(0.8, 1.25, 46)
PX_GRID = np.geomspace(1.0, 1000.0, 301)
FIT_PASSES = 3

# A booster second pole that the phase margin cannot resolve is set this far
# above the booster's unity-gain frequency.
OPEN_POLE = 1000.0

# headroom devices of the OTA: input pair, sources, cascodes, sinks
STACKS = ["xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm9", "xm10", "xm11"]
MAIN_LOOP = "main_loop.txt"


class LoopError(Exception):
    """A code's run lacks a figure, or a loop cannot be opened."""


def cut(part):
    """The element with its gate moved to the gate side of a cut, where one applies."""
    gate = part.nodes[1] if part.kind else ""
    if gate not in CUTS or part.block != CUTS[gate][1] or gate in (part.nodes[0], part.nodes[2]):
        return part
    return dataclasses.replace(part, nodes=(part.nodes[0], f"{gate}_g", *part.nodes[2:]))


def open_core(text):
    """The netlist with ota_core written flat and its boosting and booster common-mode loops cut."""
    parts = [cut(part) for part in probe.flatten(text)]
    for net in CUTS:
        if not any(part.kind and part.nodes[1] == f"{net}_g" for part in parts):
            raise LoopError(f"the loop at {net} cannot be opened: no gate of its block is on that net of the core")
    sources = [line for net, (source, _) in CUTS.items()
               for line in (f"{source} {net}_g {net} dc 0 ac 0", f"i{source[1:]} 0 {net}_g dc 0 ac 0")]
    return probe.flat(text, parts=parts, extra=sources)


def side(sources, value, part):
    lines = [f"alter @{sources[0]}[{part}] = {value}"]
    if len(sources) == 2:
        lines += [f"alter @{sources[1]}[{part}] = {value}", f"alter @{sources[1]}[{part.replace('mag', 'phase')}] = 180"]
    return lines


def operating_point(found):
    lines = ["op", "let cm_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcms))", "print cm_mv"]
    return lines + probe.margins(found, STACKS)


def analyses(found, loops=tuple(LOOPS), curves=None, after=()):
    """The control section, with {role: probe} of the core's devices.

    Each loop named in curves has its magnitude and phase written to the file that curves gives it, and the lines of
    after run last.
    """
    curves = {"pm": MAIN_LOOP} if curves is None else curves
    lines = [".control", "set num_threads=1", *operating_point(found)]
    for index, name in enumerate(loops):
        sources, drivers, gates = LOOPS[name]
        currents = [re.sub(r"(^|\.)v", r"\1i", source) for source in sources]
        difference = lambda nodes: f"(v({nodes[0]}) - v({nodes[1]}))" if len(nodes) == 2 else f"v({nodes[0]})"
        through = f"(i({sources[0]}) - i({sources[1]}))" if len(sources) == 2 else f"i({sources[0]})"
        lines += [f"* {name}", *side(sources, 1, "acmag"), SWEEP,
                  f"let tv = -{difference(drivers)} / {difference(gates)}", *side(sources, 0, "acmag"),
                  *side(currents, 1, "acmag"), SWEEP,
                  f"let ti = {through} / ({len(sources)} - {through})",
                  f"let loop = (ac{2 * index + 1}.tv * ti - 1) / (ac{2 * index + 1}.tv + ti + 2)",
                  "let magnitude = db(loop)", "let phase = 180 / pi * cph(loop)",
                  "meas ac unity when magnitude=0 fall=last", "meas ac crossing find phase at=unity",
                  f"let {name}_deg = 180 + crossing", f"let {name}_unity_mhz = unity / 1e6",
                  f"let {name}_gain_db = magnitude[0]", f"print {name}_deg {name}_unity_mhz {name}_gain_db",
                  *side(currents, 0, "acmag")]
        if name in curves:
            lines.append(f"wrdata {curves[name]} magnitude phase")
    return lines + [*after, ".endc"]


def one_code(code, folder, netlist, control):
    return run(deck_from("loop.sp", folder / f"code{code}", [f".param code={code}", *control], netlist=netlist))


def summary(found):
    """Figures over the codes: the least margins, booster bandwidth ratios, common mode and headroom."""
    needed = [f"{name}_{part}" for name in LOOPS for part in ("deg", "unity_mhz", "gain_db")]
    needed += ["cm_mv", *(f"sat_{name}_mv" for name in STACKS)]
    missing = [(code, name) for code in found for name in needed if name not in found[code]]
    if missing:
        raise LoopError(f"code {missing[0][0]} gave no {missing[0][1]}")
    if any(found[code]["pm_unity_mhz"] <= 0 for code in found):
        raise LoopError("the main loop has no unity-gain frequency")

    # worst over the codes
    figures = {}
    for figure, parts in FIGURES.items():
        figures[figure] = min(found[code][f"{part}_deg"] for code in found for part in parts)
    figures["gbw_mhz"] = min(found[code]["pm_unity_mhz"] for code in found)

    # booster unity-gain frequency over the main loop's
    for ratio, loop in RATIOS.items():
        values = [ratio_at(found[code], loop) for code in found]
        figures[f"{ratio}_min"], figures[f"{ratio}_max"] = min(values), max(values)

    # common mode and headroom
    figures["cm_abs_mv"] = max(abs(found[code]["cm_mv"]) for code in found)
    figures["margin_mv"] = min(found[code][f"sat_{name}_mv"] for code in found for name in STACKS)
    for name in STACKS:
        figures[f"sat_{name}_mv"] = min(found[code][f"sat_{name}_mv"] for code in found)
    return figures


def ratio_at(figures, loop):
    return figures[f"{loop}_unity_mhz"] / figures["pm_unity_mhz"]


# ---------------------------------------------------------------- pole fits
# The main loop's P_X is fitted to its measured loop gain with the loop gain
# of the paper's model, whose booster poles come from the boosting loop's
# unity-gain frequency and phase margin ("A New Modeling and Optimization of
# Gain-Boosted Cascode Amplifier for High-Speed and Low-Voltage
# Applications", section II).

@dataclasses.dataclass(frozen=True)
class Poles:
    """Fitted poles of one code in Hz: the main loop's, and each booster's as the model takes it."""
    gbw_hz: float
    px_hz: float
    p_unity_hz: float
    p_second_hz: float
    n_unity_hz: float
    n_second_hz: float


def main_loop_gain(frequency, gbw, px, unity, second):
    """Loop gain L = H / (1 - H) of the paper's closed loop, eq. (7), in Hz throughout."""
    s = 2j * math.pi * np.asarray(frequency, float)
    gbw, px, unity, second = (2 * math.pi * value for value in (gbw, px, unity, second))
    numerator = gbw * px * (s ** 2 + second * s + second * unity)
    return numerator / (s * (s ** 3 + (px + second) * s ** 2 + px * second * s + px * second * unity))


def booster_poles(unity_hz, pm_deg, px_hz):
    """(w_u / (1 + eta), P_F2) in Hz of a boosting loop a(s) / (1 + s / P_X), from its unity gain and phase margin."""
    if unity_hz <= 0:
        raise LoopError("a boosting loop has no unity-gain frequency")
    lag = 90.0 - pm_deg - math.degrees(math.atan(unity_hz / px_hz))
    second = unity_hz / math.tan(math.radians(lag)) if lag > 0.1 else OPEN_POLE * unity_hz
    unity = unity_hz * math.hypot(1, unity_hz / second) * math.hypot(1, unity_hz / px_hz)
    return unity, second


def read_curve(path):
    """(frequency, complex loop gain) from the wrdata columns f, dB, f, degrees."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path}: {error}") from None
    if data.shape[1] != 4 or len(data) < 10:
        raise LoopError(f"{path}: expected four columns and at least 10 rows")
    return data[:, 0], 10 ** (data[:, 1] / 20) * np.exp(1j * np.radians(data[:, 3]))


def fit_main_loop(frequency, gain, unity_hz, boost_unity_hz, boost_pm_deg):
    """(gbw, px, booster unity, booster second pole) in Hz that fit the measured main loop gain.

    The booster's poles depend on P_X through its phase margin, so the fit and the booster's poles are solved in turn.
    """
    band = (frequency >= FIT_BAND[0] * unity_hz) & (frequency <= FIT_BAND[1] * unity_hz)
    if band.sum() < 10:
        raise LoopError("too few points of the main loop around its unity-gain frequency")
    frequency, gain = frequency[band], gain[band]
    px = math.inf
    gbw_grid, px_grid = GBW_GRID * unity_hz, PX_GRID * unity_hz
    for _ in range(FIT_PASSES):
        unity, second = booster_poles(boost_unity_hz, boost_pm_deg, px)

        # the loop gain is proportional to GBW, so its log splits off
        shape = np.log(main_loop_gain(frequency[None, :], 1.0, px_grid[:, None], unity, second) / gain)
        real = np.log(gbw_grid)[:, None, None] + shape.real[None, :, :]
        cost = np.sum(real ** 2, axis=2) + np.sum(shape.imag ** 2, axis=1)[None, :]
        row, column = np.unravel_index(np.argmin(cost), cost.shape)
        gbw, px = gbw_grid[row], px_grid[column]
    if px in (PX_GRID[0] * unity_hz, PX_GRID[-1] * unity_hz):
        raise LoopError(f"the fitted P_X lies at the edge of its search range ({px / unity_hz:.3g} x)")
    unity, second = booster_poles(boost_unity_hz, boost_pm_deg, px)
    return gbw, px, unity, second


def code_poles(figures, curve):
    """Poles of one code from its printed figures and the path of its main loop curve.

    booster_p regulates the cascodes on the fold node X, so its loop holds
    P_X and its poles take the fitted P_X. booster_n's loop does not pass X.
    """
    frequency, gain = read_curve(curve)
    gbw, px, p_unity, p_second = fit_main_loop(frequency, gain, figures["pm_unity_mhz"] * 1e6,
                                               figures["boost_p_pm_unity_mhz"] * 1e6, figures["boost_p_pm_deg"])
    n_unity, n_second = booster_poles(figures["boost_n_pm_unity_mhz"] * 1e6, figures["boost_n_pm_deg"], math.inf)
    return Poles(gbw, px, p_unity, p_second, n_unity, n_second)


def booster_figures(found, poles):
    """DC gain, unity-gain frequency and second pole of each booster at each code, and the lowest gain."""
    figures = {}
    for code in found:
        seconds = {"boost_p": poles[code].p_second_hz, "boost_n": poles[code].n_second_hz}
        for booster, loop in BOOSTERS.items():
            figures[f"{booster}_gain_db_code{code}"] = found[code][f"{loop}_gain_db"]
            figures[f"{booster}_fu_mhz_code{code}"] = found[code][f"{loop}_unity_mhz"]
            figures[f"{booster}_pf2_mhz_code{code}"] = seconds[booster] / 1e6
    figures["boost_gain_min_db"] = min(found[code][f"{loop}_gain_db"] for code in found for loop in BOOSTERS.values())
    return figures


def main():
    _, netlist, folder = signoff_files()
    opened = folder / "cells_open.spice"
    text = netlist.read_text()
    opened.write_text(open_core(text))
    control = analyses(probe.probes(text, written=True))
    found = every_code(lambda code: one_code(code, folder, opened, control))
    figures = summary(found)
    poles = {code: code_poles(found[code], folder / f"code{code}" / MAIN_LOOP) for code in found}
    figures.update(booster_figures(found, poles))

    # every code
    names = [f"{name}_deg" for name in LOOPS] + [f"{name}_unity_mhz" for name in LOOPS]
    print("code  " + "  ".join(names + list(RATIOS) + ["cm_mv"]))
    for code, values in found.items():
        columns = [values[name] for name in names] + [ratio_at(values, loop) for loop in RATIOS.values()]
        print(f"{code:4d}  " + "  ".join(f"{value:.4g}" for value in columns + [values["cm_mv"]]))

    # worst over the codes
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, LoopError, probe.ProbeError) as error:
        sys.exit(f"loop: {error}")
