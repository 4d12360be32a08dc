# ----------------------------------------------------------------------
# merge.py                Parallel fingers of an extracted netlist merged
# ----------------------------------------------------------------------
"""Fingers with the same model, gate, bulk, length and pair of drain and source nets become one device,
whose widths, finger count and junction areas add. Dummies shorted on all four terminals are dropped, and
every other line is kept.

    python3 -m laboost.merge EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    unit = match.group(2)
    return float(match.group(1)) * (1e6 if unit == "meg" else SCALE[unit])


def device(words):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None for any other line."""
    if len(words) < 6 or words[0][0] not in "xX" or "=" in "".join(words[1:6]):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{words[0]}: unexpected word {word}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        return None
    return words[0], *words[1:6], parameters


def merge(text):
    lines, groups, order = [], {}, []
    for line in text.split("\n"):
        found = device(line.split())
        if found is None:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = found
        if drain == gate == source == bulk:
            continue
        if source < drain:
            drain, source = source, drain
            parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
        key = (model, gate, bulk, parameters["l"], drain, source)
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "sums": dict.fromkeys(SUMMED, 0.0),
                           "other": {k: v for k, v in parameters.items() if k not in SUMMED + ("ng", "l")}}
            order.append(key)
        group = groups[key]
        group["fingers"] += int(number(parameters.get("ng", "1")))
        for item in SUMMED:
            group["sums"][item] += number(parameters.get(item, "0"))

    if not order:
        raise MergeError("no MOS devices found")
    ends = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise MergeError("no .ends line")

    merged = []
    for key in order:
        model, gate, bulk, length, drain, source = key
        group = groups[key]
        sums = group["sums"]
        words = [group["name"], drain, gate, source, bulk, model,
                 f"w={sums['w'] * 1e6:.6g}u", f"l={length}", f"ng={group['fingers']}",
                 f"ad={sums['ad'] * 1e12:.6g}p", f"as={sums['as'] * 1e12:.6g}p",
                 f"pd={sums['pd'] * 1e6:.6g}u", f"ps={sums['ps'] * 1e6:.6g}u"]
        words += [f"{k}={v}" for k, v in group["other"].items()]
        merged.append(" ".join(words))
    return "\n".join(lines[:ends] + merged + lines[ends:])


def main(arguments):
    if len(arguments) != 2:
        sys.exit(__doc__)
    source, target = map(Path, arguments)
    try:
        text = merge(source.read_text())
    except (OSError, MergeError) as error:
        sys.exit(f"merge: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge: {source} -> {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
