# ----------------------------------------------------------------------
# noise.py                Noise bench at every trim code
# ----------------------------------------------------------------------
"""Output noise of the amplify phase at each code, split by block, plus the
kT/C sampled on the top plate. ngspice prints each noise generator's
integrated output noise in V rms, so a block's power is the sum of the
squares of its generators' entries."""

import math
import re
import sys

from . import probe
from .spice import ROOT, SimulationError, deck_from, every_code, printed, run_logged, signoff_files

BOLTZMANN = 1.380649e-23
TOLERANCE = 0.01

# blocks, and the instance paths of those outside the core
# Devices of the core are assigned by their nets (laboost/probe.py), since
# the extracted core is flat.
CORE = "xcore."
OUTER = {"bias": "xbias.", "cmfb": "xcmfb."}
BLOCKS = ["ota", "booster_p", "booster_n", *OUTER]
SHARES = [*BLOCKS, "other", "sampled"]

# headroom devices of the OTA: input pair, sources, cascodes, sinks
STACKS = ["xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm9", "xm10", "xm11"]

# top-plate capacitors of the bench, copied as probe replicas
REPLICAS = {"cs": "xcsp", "cf": "xcfp", "wire": "xwtopp"}

PRINTED = ["temp_k", "cm_mv", *(f"sat_{name}_mv" for name in STACKS), "cs_ff", "cf_ff", "wire_ff", "input_ff",
           "onoise_total"]
GENERATOR = re.compile(r"^\s*onoise_total_(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class NoiseError(Exception):
    """A run's log lacks a figure or its generators do not add up."""


def replicas(bench_text):
    """Probe lines: each top-plate capacitor of the bench again, alone between a 1 V AC source and ground."""
    lines = {}
    for line in bench_text.split("\n"):
        words = line.split()
        if len(words) > 3 and words[0].lower() in REPLICAS.values():
            lines[words[0].lower()] = words[3:]
    out = []
    for part, instance in REPLICAS.items():
        if instance not in lines:
            raise NoiseError(f"the bench has no capacitor {instance} to copy")
        out += [f"xprobe{part} PROBE{part.upper()} 0 {' '.join(lines[instance])}",
                f"vprobe{part} PROBE{part.upper()} 0 dc 0 ac 1"]
    return out


def generators(text):
    """(name, V rms) of every noise generator in the log.

    A device's own total is left out: for an OSDI device, ngspice 45 prints a
    total that does not match its generators, while the generators of all
    devices add up to onoise_total.
    """
    entries = [(match[1].lower(), float(match[2])) for match in map(GENERATOR.match, text.split("\n")) if match]
    names = {name for name, _ in entries}
    stems = {name[:index] for name in names for index, letter in enumerate(name) if letter == "_"}
    totals = names & stems
    return [(name, value) for name, value in entries if name not in totals]


def block(name, core):
    """The block of a generator, from {device path in the core: block}."""
    path = name.partition(".")[2]
    if path.startswith(CORE):
        parts = path.split(".")
        owner = next((core[key] for end in range(2, len(parts)) if (key := ".".join(parts[:end]) + ".") in core), None)
        if owner is None:
            raise NoiseError(f"the generator {name} is in the core but on none of its devices")
        return owner
    return next((block for block, prefix in OUTER.items() if path.startswith(prefix)), "other")


def block_powers(text, core):
    powers = dict.fromkeys([*BLOCKS, "other"], 0.0)
    for name, value in generators(text):
        powers[block(name, core)] += value**2
    return powers


def sampled_power(kelvin, cs, cf, cp):
    """Differential output power of the charge sampled on the top plates.

    The top plate holds kT (Cs + Cf + Cp) of charge variance when its switch
    opens, and that charge reaches the output through Cf, so each side gives
    kT (Cs + Cf + Cp) / Cf^2 and the differential output twice that.
    """
    return 2 * BOLTZMANN * kelvin * (cs + cf + cp) / cf**2


def code_figures(text, core):
    """The figures of one code's run, from its log and {device path in the core: block}."""
    values = printed(text)
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise NoiseError(f"the log has no {missing[0]}")
    if min(values["cs_ff"], values["cf_ff"]) <= 0:
        raise NoiseError("a top-plate capacitor reads zero")

    # amplify phase, by block
    amplify = values["onoise_total"] ** 2
    powers = block_powers(text, core)
    summed = sum(powers.values())
    if abs(summed - amplify) > TOLERANCE * amplify:
        raise NoiseError(f"the generators add to {math.sqrt(summed) * 1e6:.4g} uV, "
                         f"the total is {math.sqrt(amplify) * 1e6:.4g} uV")

    # sampled kT/C
    cp = values["wire_ff"] + values["input_ff"]
    sampled = sampled_power(values["temp_k"], values["cs_ff"] * 1e-15, values["cf_ff"] * 1e-15, cp * 1e-15)
    total = amplify + sampled

    found = {"out_uv": 1e6 * math.sqrt(total), "amplify_uv": 1e6 * math.sqrt(amplify),
             "sampled_uv": 1e6 * math.sqrt(sampled)}
    for name, power in powers.items():
        found[f"share_{name}_pct"] = 100 * power / summed * amplify / total
    found["share_sampled_pct"] = 100 * sampled / total
    found.update(cs_ff=values["cs_ff"], cf_ff=values["cf_ff"], cp_ff=cp, input_ff=values["input_ff"])
    found["cm_mv"] = values["cm_mv"]
    for name in STACKS:
        found[f"sat_{name}_mv"] = values[f"sat_{name}_mv"]
    found["margin_mv"] = min(values[f"sat_{name}_mv"] for name in STACKS)
    return found


def summary(found):
    """Figures over the codes: the worst noise with its code and shares, common mode and headroom."""
    worst = max(found, key=lambda code: found[code]["out_uv"])
    at = found[worst]
    figures = {"out_uv": at["out_uv"], "worst_code": worst, "amplify_uv": at["amplify_uv"],
               "sampled_uv": at["sampled_uv"]}
    figures.update({f"share_{name}_pct": at[f"share_{name}_pct"] for name in SHARES})
    figures.update({name: at[name] for name in ("cs_ff", "cf_ff", "cp_ff")})
    figures.update({f"code{code}_out_uv": found[code]["out_uv"] for code in found})
    figures["cm_abs_mv"] = max(abs(values["cm_mv"]) for values in found.values())
    figures["margin_mv"] = min(values["margin_mv"] for values in found.values())
    for name in STACKS:
        figures[f"sat_{name}_mv"] = min(values[f"sat_{name}_mv"] for values in found.values())
    return figures


def operating_point(found):
    """A second control section: the saturation margins at the operating point."""
    return [".control", "op", *probe.margins(found, STACKS), ".endc"]


def one_code(code, folder, after, core):
    deck = deck_from("noise.sp", folder / f"code{code}", [f".param code={code}", *after])
    _, log = run_logged(deck)
    try:
        return code_figures(log, core)
    except NoiseError as error:
        raise NoiseError(f"code {code}: {error}") from None


def main():
    _, netlist, folder = signoff_files()
    text = netlist.read_text()
    core = probe.blocks(text)
    after = [*replicas((ROOT / "benches" / "phi2_bench.spice").read_text()), *operating_point(probe.probes(text))]
    found = every_code(lambda code: one_code(code, folder, after, core))

    # every code
    columns = ["out_uv", "amplify_uv", "sampled_uv", *(f"share_{name}_pct" for name in SHARES), "cp_ff", "cm_mv",
               "margin_mv"]
    print("code  " + "  ".join(columns))
    for code, figures in found.items():
        print(f"{code:4d}  " + "  ".join(f"{figures[name]:.4g}" for name in columns))

    # worst code and the rest
    for name, value in summary(found).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, NoiseError, probe.ProbeError) as error:
        sys.exit(f"noise: {error}")
