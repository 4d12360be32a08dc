# ----------------------------------------------------------------------
# model_bench.py          Block simulations feeding the Python model
# ----------------------------------------------------------------------
"""Extracts the model's parameters from transistor runs at the corner that
signoff hands over, and runs the model. laboost/agreement.py runs the same
block simulations beside its transistor steps.

Main loop and boosting loops are read per code in the static amplify phase
of the loop bench, and their poles are fitted as laboost/loop.py fits them
for its own figures. The static bench lacks the stage's
switches and wire loads, which a load run measures and adds, and a ctrl run
gives the delay from the decision pins to the bottom plates."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import loop, model, probe, spectrum
from .settle import SettleError
from .spice import CODES, SimulationError, WORKERS, deck_from, run, signoff_files

NOMINAL = 4

# loops read per code
LOOPS = ("pm", "boost_p_pm", "boost_n_pm")
TRANSFER = "transfer.txt"
RON = "ron.txt"

# output for the datasheet
SFDR_RECORD = "model_sfdr.record"

# sampling network: Cs = Cf, each cap_cmim 36.5 um square, and the top-plate
# wire estimate of the stage
SAMPLE_CAP_F = 2.0e-12
TOP_WIRE_F = 25e-15

# output range of the DC transfer
DRIVE_SWEEP = "dc vdrive -0.56 0.56 0.02"

RECORD = 4096
SEED = 1


class ModelBenchError(Exception):
    """A block run lacks a figure, or a fit fails."""


# ---------------------------------------------------------------- tables

def wrdata_table(path, rows=1):
    """The four columns of an ngspice wrdata file of two vectors (x, a, x, b), with at least rows rows."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelBenchError(f"{path}: {error}") from None
    if data.shape[1] != 4 or len(data) < rows:
        raise ModelBenchError(f"{path}: expected four columns and at least {rows} rows")
    return data


def read_transfer(path):
    """(differential output, OTA input difference) of the DC sweep less its first point, sorted by output.

    The first point can hold the operating point of ngspice's fallback, off the swept curve (note 33).
    """
    data = wrdata_table(path, 20)[1:]
    output, difference = data[:, 1], data[:, 3]
    order = np.argsort(output)
    if np.any(np.diff(output[order]) <= 0):
        raise ModelBenchError(f"{path}: the output does not rise with the drive")
    return output[order], difference[order]


def read_ron(path, start=12e-9):
    """(input voltage, on-resistance) over the ramp of the switch run."""
    data = wrdata_table(path)
    ramp = data[:, 0] >= start
    voltage, resistance = data[ramp, 1], data[ramp, 3]
    if len(voltage) < 20 or np.any(resistance <= 0):
        raise ModelBenchError(f"{path}: too few points, or a resistance at or below zero")
    order = np.argsort(voltage)
    return voltage[order], resistance[order]


# ---------------------------------------------------------------- block runs

def loop_code(code, folder, netlist, found):
    """Loop figures and the input pair and cascode operating point of one code, with the DC transfer at NOMINAL."""
    after = []
    if code == NOMINAL:
        after = [DRIVE_SWEEP, "let vout = v(outp) - v(outn)", "let vin = v(topn) - v(topp)",
                 f"wrdata {TRANSFER} vout vin"]
    point = [f"let cin_ff = 1e15 * {found['xm2']}[cgg]", f"let gm_in_ms = 1e3 * {found['xm2']}[gm]",
             f"let gm_cascode_ms = 1e3 * {found['xm6']}[gm]", "print cin_ff gm_in_ms gm_cascode_ms"]
    control = loop.analyses(found, loops=LOOPS, curves={"pm": loop.MAIN_LOOP}, after=after)
    at = control.index("op") + 1
    control[at:at] = point
    printed = run(deck_from("loop.sp", folder / f"code{code}", [f".param code={code}", *control], netlist=netlist))
    wanted = ["cm_mv", "cin_ff", "gm_in_ms", "gm_cascode_ms"]
    wanted += [f"{name}_{part}" for name in LOOPS for part in ("deg", "unity_mhz")]
    missing = [name for name in wanted if name not in printed]
    if missing:
        raise ModelBenchError(f"code {code} printed no {', '.join(missing)}")
    return printed


def slew(folder):
    printed = run(deck_from("model_slew.sp", folder / "slew", [f".param code={NOMINAL}"]))
    if "slew_vus" not in printed or printed["slew_vus"] <= 0:
        raise ModelBenchError("the slew run printed no slew_vus")
    if abs(printed.get("step_v", 0)) < 0.9:
        raise ModelBenchError(f"the slew run made a step of {printed.get('step_v', 0):.3f} V, not about 1 V")
    return printed["slew_vus"]


def booster_slew(folder):
    printed = run(deck_from("booster_slew.sp", folder / "booster_slew"))
    missing = [name for name in ("slew_p_vus", "slew_p_code7_vus") if name not in printed]
    if missing:
        raise ModelBenchError(f"the booster slew run printed no {', '.join(missing)}")
    return printed["slew_p_vus"], printed["slew_p_code7_vus"]


def decision(folder):
    """Equivalent step delay in s from the decision pins to the sampling capacitors' bottom plates."""
    printed = run(deck_from("model_decision.sp", folder / "decision"))
    missing = [name for name in ("decision_delay_ns", "bottom_step_v") if name not in printed]
    if missing:
        raise ModelBenchError(f"the decision run printed no {', '.join(missing)}")
    if not printed["decision_delay_ns"] > 0:
        raise ModelBenchError(f"the decision delay is {printed['decision_delay_ns']:.3f} ns")
    return printed["decision_delay_ns"] * 1e-9


def stage_loads(folder):
    """(output, top plate) capacitance in F per side that the stage adds to the static bench's."""
    printed = run(deck_from("model_load.sp", folder / "load"))
    missing = [name for name in ("out_load_ff", "top_load_ff") if name not in printed]
    if missing:
        raise ModelBenchError(f"the load run printed no {', '.join(missing)}")
    if not (printed["out_load_ff"] > 0 and printed["top_load_ff"] > 0):
        raise ModelBenchError("the load run gave a load at or below zero")
    return printed["out_load_ff"] * 1e-15, printed["top_load_ff"] * 1e-15


def switch(folder):
    deck = deck_from("model_ron.sp", folder / "ron")
    run(deck)
    return read_ron(deck.parent / RON)


# ---------------------------------------------------------------- parameters

def with_stage_loads(bench_gbw, cin, gm, out_load, top_load):
    """(beta, C_L, GBW, slew factor) of the stage from the static bench's GBW and the loads that the stage adds.

    C_L comes from GBW = beta g_m1 / C_L. The output's own load adds to it,
    and the top plate's lowers beta and so moves the share of Cf in C_L.
    The slew rate falls as C_L grows.
    """
    bench_beta = SAMPLE_CAP_F / (2 * SAMPLE_CAP_F + cin)
    bench_load = bench_beta * gm / (2 * math.pi * bench_gbw)
    beta = SAMPLE_CAP_F / (2 * SAMPLE_CAP_F + cin + top_load)
    load = bench_load + out_load + SAMPLE_CAP_F * (bench_beta - beta)
    return beta, load, beta * gm / (2 * math.pi * load), bench_load / load


@dataclass(frozen=True)
class Extraction:
    """The model's stage, with the fits of each code and the loads that set its GBW."""
    stage: model.Stage
    poles: dict
    bench_gbw_hz: float
    stage_gbw_hz: dict
    loads: tuple


def parameters(loops, folder, corner):
    """The Extraction of the block runs."""
    boost_p, boost_n, poles = {}, {}, {}
    slew_low, slew_high = corner["booster_slew"]
    for code, figures in loops.items():
        poles[code] = loop.code_poles(figures, folder / f"code{code}" / loop.MAIN_LOOP)
        booster_slew_vus = slew_low + (slew_high - slew_low) * code / 7
        boost_p[code] = model.Booster(unity_hz=poles[code].p_unity_hz, second_pole_hz=poles[code].p_second_hz,
                                      slew_v_per_us=booster_slew_vus)
        boost_n[code] = model.Booster(unity_hz=poles[code].n_unity_hz, second_pole_hz=poles[code].n_second_hz,
                                      slew_v_per_us=booster_slew_vus)

    # The main amplifier's GBW and P_X do not depend on the booster code, so
    # the model takes the median of the per-code fits.
    bench_gbw = float(np.median([each.gbw_hz for each in poles.values()]))
    px = float(np.median([each.px_hz for each in poles.values()]))
    cin = loops[NOMINAL]["cin_ff"] * 1e-15 + TOP_WIRE_F

    # the stage's own loads
    gm = loops[NOMINAL]["gm_in_ms"] * 1e-3
    beta, load, gbw, slowing = with_stage_loads(bench_gbw, cin, gm, *corner["loads"])
    stage_gbw = {code: with_stage_loads(each.gbw_hz, cin, gm, *corner["loads"])[2] for code, each in poles.items()}
    slew_rate = corner["slew"] * slowing
    output, difference = read_transfer(folder / f"code{NOMINAL}" / TRANSFER)
    ron_in, ron = corner["ron"]
    stage = model.Stage(gbw_hz=gbw, px_hz=px, beta=beta, slew_v_per_us=slew_rate, boost_p=boost_p,
                        boost_n=boost_n, transfer_out_v=output, transfer_in_v=difference, ron_in_v=ron_in,
                        ron_ohm=ron, cap_f=SAMPLE_CAP_F, temp_k=corner["temp_k"], vrefp=corner["vrefp"],
                        vrefn=corner["vrefn"], vcm=corner["vcm"], load_f=load,
                        cascode_gm_s=loops[NOMINAL]["gm_cascode_ms"] * 1e-3,
                        decision_delay_s=corner["decision"])
    return Extraction(stage, poles, bench_gbw, stage_gbw, corner["loads"])


def ratios(poles, gbw):
    """{code: (P_X / GBW, lower booster second pole / GBW)}, each against the stage's GBW at that code."""
    if not poles or set(poles) != set(gbw):
        raise ModelBenchError(f"the fits have codes {sorted(poles)} and the loop's GBW codes {sorted(gbw)}")
    if any(value <= 0 for value in gbw.values()):
        raise ModelBenchError("a code's GBW is at or below zero")
    return {code: (each.px_hz / gbw[code], min(each.p_second_hz, each.n_second_hz) / gbw[code])
            for code, each in poles.items()}


def technique(poles, gbw):
    """(P_X / GBW, booster second pole / GBW), each the lowest over the codes and the second over both boosters."""
    found = ratios(poles, gbw)
    return min(px for px, _ in found.values()), min(second for _, second in found.values())


def corner_values(header):
    """Temperature and references of the corner, from the sign-off header's .temp and .param lines."""
    values = {}
    for line in header.read_text().split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            values["temp_c"] = float(words[1])
        if words[:1] and words[0].lower() == ".param":
            for pair in words[1:]:
                name, _, value = pair.partition("=")
                try:
                    values[name.lower()] = float(value)
                except ValueError:
                    pass
    missing = [name for name in ("temp_c", "vrefp", "vrefn", "vcm") if name not in values]
    if missing:
        raise ModelBenchError(f"{header}: the header gives no {', '.join(missing)}")
    return values


def simulate(header, netlist, folder, more=None):
    """(Extraction, {key: result} of more) from the block runs at the corner.

    more: {key: function of no arguments} that runs in the same pool, ahead
    of the block runs, such as a long transient.
    """
    text = netlist.read_text()
    opened = folder / "cells_open.spice"
    opened.write_text(loop.open_core(text))
    found = probe.probes(text, written=True)
    values = corner_values(header)

    with ThreadPoolExecutor(WORKERS) as pool:
        extra = {key: pool.submit(function) for key, function in (more or {}).items()}
        single = {"slew": pool.submit(slew, folder), "booster_slew": pool.submit(booster_slew, folder),
                  "ron": pool.submit(switch, folder), "decision": pool.submit(decision, folder),
                  "loads": pool.submit(stage_loads, folder)}
        loops = dict(zip(CODES, pool.map(lambda code: loop_code(code, folder, opened, found), CODES)))
        corner = {name: future.result() for name, future in single.items()}
        extra = {key: future.result() for key, future in extra.items()}
    corner.update(temp_k=values["temp_c"] + 273.15, vrefp=values["vrefp"], vrefn=values["vrefn"], vcm=values["vcm"])
    return parameters(loops, folder, corner), extra


def main():
    header, netlist, folder = signoff_files()
    extraction, _ = simulate(header, netlist, folder)
    stage = extraction.stage

    # extracted parameters
    found = ratios(extraction.poles, extraction.stage_gbw_hz)
    print("code  gbw_mhz  px_mhz  bp_unity_mhz  bp_second_mhz  bn_unity_mhz  bn_second_mhz  bp_slew_vus"
          "  px_over_gbw  pf2_over_gbw")
    for code in CODES:
        poles, p, n = extraction.poles[code], stage.boost_p[code], stage.boost_n[code]
        print(f"{code:4d}  {poles.gbw_hz / 1e6:7.1f}  {poles.px_hz / 1e6:6.0f}  {p.unity_hz / 1e6:12.1f}"
              f"  {p.second_pole_hz / 1e6:13.0f}  {n.unity_hz / 1e6:12.1f}  {n.second_pole_hz / 1e6:13.0f}"
              f"  {p.slew_v_per_us:11.1f}  {found[code][0]:11.3f}  {found[code][1]:12.3f}")
    px_over_gbw, pf2_over_gbw = technique(extraction.poles, extraction.stage_gbw_hz)
    print(f"bench_gbw_mhz = {extraction.bench_gbw_hz / 1e6:.3f}")
    print(f"out_load_ff = {extraction.loads[0] * 1e15:.1f}")
    print(f"top_load_ff = {extraction.loads[1] * 1e15:.1f}")
    print(f"gbw_mhz = {stage.gbw_hz / 1e6:.3f}")
    print(f"px_over_gbw = {px_over_gbw:.3f}")
    print(f"pf2_over_gbw = {pf2_over_gbw:.3f}")
    print(f"beta = {stage.beta:.4f}")
    print(f"ota_slew_vus = {stage.slew_v_per_us:.2f}")
    print(f"load_pf = {stage.load_f * 1e12:.3f}")
    print(f"kick_v = {stage.kick:.4f}")
    print(f"cascode_gm_ms = {stage.cascode_gm_s * 1e3:.3f}")
    print(f"decision_delay_ns = {stage.decision_delay_s * 1e9:.4f}")
    print(f"ron_max_ohm = {float(np.max(stage.ron_ohm)):.2f}")
    print(f"ron_spread_ohm = {float(np.ptp(stage.ron_ohm)):.2f}")
    slope = np.gradient(stage.transfer_out_v, stage.transfer_in_v)
    print(f"transfer_gain_zero_db = {20 * math.log10(abs(np.interp(0.0, stage.transfer_out_v, slope))):.2f}")

    # the model's trim procedure
    picked, differences = model.pick_code(stage)
    for code, difference in differences.items():
        print(f"model code {code}: procedure difference {difference * 1e6:.4f} uV")
    print(f"code = {picked}")
    print(f"model_settle_ns = {model.settle_time(stage, picked) * 1e9:.4f}")
    change = model.settle_change(stage, NOMINAL)
    print(f"settle change at code {NOMINAL} for booster f_u -5 % and +5 %: {change['minus_pct']:+.2f} % and "
          f"{change['plus_pct']:+.2f} %")

    # spectra
    records = model.sfdr_records(stage, picked, n=RECORD, seed=SEED)
    spectrum.write_record(folder / SFDR_RECORD, records["output"], stage.fs, records["cycles"])
    print(f"sfdr_dbc = {records['sfdr_dbc']:.3f}")
    print(f"sfdr_backend_dbc = {records['sfdr_backend_dbc']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelBenchError, loop.LoopError, SettleError, probe.ProbeError, model.ModelError,
            spectrum.SpectrumError, OSError) as error:
        sys.exit(f"model: {error}")
