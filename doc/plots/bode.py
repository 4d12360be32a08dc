# ----------------------------------------------------------------------
# bode.py                 Generates doc/bode.png from the loop bench
# ----------------------------------------------------------------------
"""Usage: python3 doc/plots/bode.py [RUN]

RUN is the output folder of `signoff sim --corner tt --out RUN
signoff/laboost.toml loop`. Without it the bench is run into a temporary
folder first."""

import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
IMAGE = ROOT / "doc" / "bode.png"
CODES = (0, 4, 7)
CORNER = "tt"
COMMAND = f"signoff sim --corner {CORNER} signoff/laboost.toml loop"


def main_loop(run, code):
    """(frequency, magnitude in dB, phase in degrees) of the gain-of-two loop at one code."""
    path = Path(run) / "spec" / "loop" / CORNER / f"code{code}" / "main_loop.txt"
    if not path.is_file():
        sys.exit(f"bode: {path}: no such file")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 2:
        sys.exit(f"bode: {path}: expected four columns of frequency, magnitude, frequency, phase")
    return data[:, 0], data[:, 1], data[:, 3]


def plot(run):
    log = Path(run) / "spec" / "loop" / CORNER / "command.log"
    if not log.is_file() or "pm_deg = " not in log.read_text(errors="replace"):
        sys.exit(f"bode: {log} holds no finished loop bench")
    plt.switch_backend("Agg")
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    for code in CODES:
        frequency, magnitude, phase = main_loop(run, code)
        magnitude_axis.semilogx(frequency, magnitude, label=f"code {code}")
        phase_axis.semilogx(frequency, phase, label=f"code {code}")

    # axes
    magnitude_axis.axhline(0, color="grey", linewidth=0.6)
    magnitude_axis.set_ylabel("loop gain (dB)")
    magnitude_axis.legend()
    phase_axis.axhline(-180, color="grey", linewidth=0.6)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    magnitude_axis.set_title("Main loop of the gain-of-two amplify phase")
    figure.text(0.01, 0.005, COMMAND, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(IMAGE)


def main(argv):
    if len(argv) > 1:
        plot(argv[1])
        return
    with tempfile.TemporaryDirectory() as run:
        command = ["signoff", "sim", "-j", "2", "--corner", CORNER, "--out", run, "signoff/laboost.toml", "loop"]
        # A missed row still leaves the loop data, so the bench's own log decides.
        subprocess.run(command, cwd=ROOT)
        plot(run)


if __name__ == "__main__":
    main(sys.argv)
