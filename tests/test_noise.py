# ----------------------------------------------------------------------
# test_noise.py           Tests of the noise bench's log reader
# ----------------------------------------------------------------------

import math
import tomllib
from collections import defaultdict
from pathlib import Path

import pytest

from laboost import noise, probe
from laboost.noise import NoiseError, code_figures, replicas, summary

RUNS = {run["name"]: run for run in tomllib.loads((Path(__file__).parent / "cases" / "noise.toml").read_text())["run"]}
BENCH = Path(__file__).parent.parent / "benches" / "phi2_bench.spice"
CORE = probe.blocks((Path(__file__).parent / "cases" / "probe_schematic.spice").read_text())
FLAT = probe.blocks((Path(__file__).parent / "cases" / "probe_extracted.spice").read_text())


def powers(run):
    found = defaultdict(float)
    for block, _, _, value in run["generators"]:
        found[block] += value**2
    return found


def log_text(run):
    """The lines of an ngspice log that the reader uses, in the order the deck prints them."""
    lines = ["Circuit: * run at tt, 1.2 v, 105 c", f"temp_k = {run['temp_k']:.10e}", f"cm_mv = {run['cm_mv']:.10e}"]
    lines += [f"sat_{name}_mv = {value:.10e}" for name, value in run["margins"].items()]
    lines += [f"{name} = {run[name]:.10e}" for name in ("cs_ff", "cf_ff", "wire_ff", "input_ff")]
    lines += ["inoise_total = 2.8669666012e-04", f"onoise_total = {math.sqrt(sum(powers(run).values())):.10e}"]
    devices = defaultdict(list)
    for _, device, generator, value in run["generators"]:
        devices[device].append((generator, value))
    for device, entries in devices.items():
        own = math.sqrt(sum(value**2 for _, value in entries))
        lines += [f"onoise_total_{device} = {1.6 * own + 1e-6:.6e}", f"inoise_total_{device} = {3 * own:.6e}"]
        lines += [f"onoise_total_{device}_{generator} = {value:.6e}" for generator, value in entries]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


@pytest.mark.parametrize("name", RUNS)
def test_shares_add_up(name):
    run = RUNS[name]
    found = code_figures(log_text(run), CORE)
    amplify = sum(powers(run).values())
    total = amplify + (run["sampled_uv"] * 1e-6) ** 2

    # figures in quadrature
    assert found["sampled_uv"] == pytest.approx(run["sampled_uv"], rel=1e-5)
    assert found["amplify_uv"] == pytest.approx(1e6 * math.sqrt(amplify), rel=1e-6)
    assert found["out_uv"] == pytest.approx(1e6 * math.sqrt(total), rel=1e-5)

    # each block from its generators alone, the device totals skipped
    for block in [*noise.BLOCKS, "other"]:
        assert found[f"share_{block}_pct"] == pytest.approx(100 * powers(run)[block] / total, rel=1e-4, abs=1e-9)
    assert sum(found[f"share_{name}_pct"] for name in noise.SHARES) == pytest.approx(100, abs=1e-9)

    # capacitances, common mode and headroom
    assert found["cp_ff"] == pytest.approx(run["wire_ff"] + run["input_ff"])
    assert found["cm_mv"] == pytest.approx(run["cm_mv"])
    assert found["margin_mv"] == pytest.approx(run["margins"][run["least"]])


def test_sampled_term_grows_with_top_plate_parasitics():
    bare = noise.sampled_power(300, 2e-12, 2e-12, 0)
    assert bare == pytest.approx(2 * 1.380649e-23 * 300 * 2 / 2e-12)
    assert noise.sampled_power(300, 2e-12, 2e-12, 0.2e-12) == pytest.approx(bare * 1.05)


def test_worst_code_selection():
    found = {0: code_figures(log_text(RUNS["cold"]), CORE), 1: code_figures(log_text(RUNS["hot"]), CORE),
             2: code_figures(log_text(RUNS["cold"]), CORE)}
    worst = max(found, key=lambda code: found[code]["out_uv"])
    figures = summary(found)
    assert figures["worst_code"] == worst
    assert figures["out_uv"] == pytest.approx(max(values["out_uv"] for values in found.values()))
    for name in noise.SHARES:
        assert figures[f"share_{name}_pct"] == found[worst][f"share_{name}_pct"]
    assert [figures[f"code{code}_out_uv"] for code in found] == [values["out_uv"] for values in found.values()]

    # common mode and headroom over every code, not only the worst
    assert figures["cm_abs_mv"] == pytest.approx(abs(RUNS["cold"]["cm_mv"]))
    assert figures["margin_mv"] == pytest.approx(min(RUNS[name]["margins"][RUNS[name]["least"]] for name in RUNS))
    assert figures["sat_xm4_mv"] == pytest.approx(min(RUNS[name]["margins"]["xm4"] for name in RUNS))


@pytest.mark.parametrize("name", noise.PRINTED)
def test_missing_figure_fails(name):
    text = "\n".join(line for line in log_text(RUNS["hot"]).split("\n") if not line.startswith(f"{name} ="))
    with pytest.raises(NoiseError, match=f"no {name}"):
        code_figures(text, CORE)


def test_truncated_log_fails():
    text = log_text(RUNS["hot"])
    lines = text.split("\n")
    first = next(index for index, line in enumerate(lines) if line.startswith("onoise_total_"))
    with pytest.raises(NoiseError, match="generators add to"):
        code_figures("\n".join(lines[: (first + len(lines)) // 2]), CORE)
    with pytest.raises(NoiseError, match="no onoise_total"):
        code_figures("\n".join(lines[: first - 1]), CORE)


def test_zero_capacitor_fails():
    run = dict(RUNS["hot"], cf_ff=0.0)
    with pytest.raises(NoiseError, match="reads zero"):
        code_figures(log_text(run), CORE)


def test_replicas_copy_the_bench():
    lines = replicas(BENCH.read_text())
    bench = {line.split()[0].lower(): line.split()[3:] for line in BENCH.read_text().split("\n") if line.strip()}
    for part, instance in noise.REPLICAS.items():
        copied = next(line for line in lines if line.startswith(f"xprobe{part} "))
        assert copied.split()[1:3] == [f"PROBE{part.upper()}", "0"]
        assert copied.split()[3:] == bench[instance]
        assert f"vprobe{part} PROBE{part.upper()} 0 dc 0 ac 1" in lines


def test_replicas_need_every_capacitor():
    text = "\n".join(line for line in BENCH.read_text().split("\n") if not line.startswith("xwtopp"))
    with pytest.raises(NoiseError, match="xwtopp"):
        replicas(text)


def test_flat_core_by_nets():
    assert noise.block("onoise_total_n.xcore.x12.nsg13_lv_pmos_idid", FLAT) == "ota"
    assert noise.block("onoise_total_n.xcore.x24.nsg13_lv_pmos_idid", FLAT) == "booster_p"
    assert noise.block("onoise_total_n.xcore.x0.nsg13_lv_pmos_flicker", FLAT) == "booster_n"
    assert noise.block("onoise_total_n.xcore.x1.nsg13_lv_pmos_idid", FLAT) == "ota"
    assert noise.block("onoise_total_n.xbias.xm1.nsg13_lv_nmos_idid", FLAT) == "bias"
    assert noise.block("onoise_total_n.xprobe.x12.nsg13_lv_pmos_idid", FLAT) == "other"


def test_core_generator_on_no_device_fails():
    with pytest.raises(NoiseError, match="x99"):
        noise.block("onoise_total_n.xcore.x99.nsg13_lv_nmos_idid", FLAT)
