# ----------------------------------------------------------------------
# loop.py                 Loop bench at every trim code
# ----------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor

from .spice import SimulationError, deck_from, run, signoff_files

CODES = range(8)
WORKERS = 2
MARGINS = {"pm_deg": ["pm_deg"], "cm_pm_deg": ["cm_pm_deg"], "boost_pm_deg": ["boost_p_pm_deg", "boost_n_pm_deg"]}


def main():
    _, _, folder = signoff_files()
    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(CODES, pool.map(lambda code: run(deck_from("loop.sp", folder / f"code{code}", [f".param code={code}"])), CODES)))

    # every code
    names = sorted({name for figures in found.values() for name in figures})
    print("code  " + "  ".join(names))
    for code, figures in found.items():
        print(f"{code:4d}  " + "  ".join(f"{figures.get(name, float('nan')):.4g}" for name in names))

    # worst over the codes
    for figure, parts in MARGINS.items():
        missing = [(code, part) for code in CODES for part in parts if part not in found[code]]
        if missing:
            sys.exit(f"loop: code {missing[0][0]} printed no {missing[0][1]}")
        print(f"{figure} = {min(found[code][part] for code in CODES for part in parts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"loop: {error}")
