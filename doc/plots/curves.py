# ----------------------------------------------------------------------
# curves.py               Generates the typical-curve PNGs in doc/
# ----------------------------------------------------------------------
"""Usage: python3 doc/plots/curves.py RUN LABEL

RUN is the output folder of `signoff run signoff/laboost.toml`
(build/signoff/laboost) or of `signoff sim --out RUN`, and LABEL names that
run on every plot (for example "CI of 3e4be7c"). The model's two plots are
skipped with a message while RUN holds no model bench."""

import sys
from pathlib import Path

import numpy as np

# The script is run by its path, so the project root must be put on the path
# before laboost can be imported.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from laboost import raw
from laboost.settle import SettleError, final_value
from laboost.spice import printed
from laboost.trim import FINAL, FLIP

DOC = ROOT / "doc"
SIZE = (6.0, 3.5)
DPI = 100
CODES = (0, 4, 7)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# step window around the flip, and the 0.01 % band of the 1 V step
BEFORE = 5e-9
AFTER = 45e-9
BAND_UV = 100.0

# model bench files, read from RUN/spec/model/CORNER
# The record is laboost.spectrum's record file of the held-decision record,
# and the step holds the time from the decision flip and the model's output.
MODEL_RECORD = "model_sfdr.record"
MODEL_STEP = "model_step.txt"


class CurveError(Exception):
    """An input of a plot is missing or cannot be read."""


# ---------------------------------------------------------------- readers

def code_table(text):
    """{column: values} of the per-code table that the trim, loop and noise benches print.

    The table starts at a line whose first word is 'code' and runs while lines
    begin with a whole number.
    """
    lines = text.split("\n")
    start = next((index for index, line in enumerate(lines) if line.split()[:1] == ["code"]), None)
    if start is None:
        raise CurveError("no per-code table")
    columns = lines[start].split()
    rows = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words or not words[0].isdigit():
            break
        if len(words) != len(columns):
            raise CurveError(f"table row '{line.strip()[:60]}' has {len(words)} values for {len(columns)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CurveError(f"table row '{line.strip()[:60]}' holds a value that is not a number") from None
    if not rows:
        raise CurveError("the per-code table has no rows")
    values = np.array(rows)
    if len(set(values[:, 0])) != len(values):
        raise CurveError("the per-code table repeats a code")
    return {name: values[:, index] for index, name in enumerate(columns)}


def figures(path, names):
    """{name: value} of the printed figures of a bench log, each of names required."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    found = printed(path.read_text(errors="replace"))
    missing = [name for name in names if name not in found]
    if missing:
        raise CurveError(f"{path}: no {', '.join(missing)}")
    return found


def table_of(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    try:
        return code_table(path.read_text(errors="replace"))
    except CurveError as error:
        raise CurveError(f"{path}: {error}") from None


def columns(path, count):
    """The columns of a whitespace-separated numeric file of count columns and two rows or more."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path}: {error}") from None
    if data.shape[1] != count or len(data) < 2:
        raise CurveError(f"{path}: expected {count} columns and two rows or more, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: a value is not finite")
    return data.T


def main_loop(path):
    """(frequency, magnitude in dB, phase in deg) of the main loop from its wrdata file."""
    frequency, magnitude, again, phase = columns(path, 4)
    if not np.allclose(frequency, again):
        raise CurveError(f"{path}: the magnitude and phase columns have different frequencies")
    return frequency, magnitude, phase


def incremental_gain(output, difference):
    """(output, gain in dB) of a DC sweep, from the slope of the input difference against the output.

    The slope is taken by central differences, so every point gets a gain
    without the fit window of the gain rows.
    """
    output, difference = np.asarray(output, float), np.asarray(difference, float)
    if output.ndim != 1 or output.shape != difference.shape or len(output) < 3:
        raise CurveError("output and input difference must be equal sweeps of three points or more")
    order = np.argsort(output)
    output, difference = output[order], difference[order]
    if np.any(np.diff(output) <= 0):
        raise CurveError("the output repeats a value, so the sweep does not map to it")
    slope = np.gradient(difference, output)
    with np.errstate(divide="ignore"):
        return output, -20 * np.log10(np.abs(slope))


def swing_sweep(plot):
    """(differential output, OTA input difference) of the dcgain bench's coarse sweep, less its first point.

    Where the operating point converges only by ngspice's fallback, the first
    point of a sweep holds that operating point and lies off the curve, so it
    is left out as the gain rows leave it out.
    """
    if "dc" not in plot.name.lower():
        raise CurveError(f"plot '{plot.name}' is not a DC sweep")
    output = plot["v(outp)"] - plot["v(outn)"]
    difference = plot["v(topn)"] - plot["v(topp)"]
    if len(output) < 4:
        raise CurveError(f"the sweep '{plot.name}' has {len(output)} points, at least 4 needed")
    return output[1:], difference[1:]


def sample_folders(bench, corner):
    """Folders of one corner of a bench, with or without mismatch samples, in sample order."""
    found = sorted(bench.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rpartition("_")[2]))
    if not found and (bench / corner).is_dir():
        found = [bench / corner]
    if not found:
        raise CurveError(f"{bench}: no run at {corner}")
    return found


# ---------------------------------------------------------------- drawing

def pyplot():
    # matplotlib is loaded only to draw, so the readers' tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6, "lines.linewidth": 1.0})
    return plt


def save(figure, name, note):
    figure.text(0.01, 0.01, f"{note}; drawn by doc/plots/curves.py", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    print(f"curves: {path.relative_to(ROOT)} {path.stat().st_size // 1024} kB")


def step(run, label):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=SIZE)
    for column, corner in enumerate(("tt", "ss_hot")):
        folder = run / "spec" / "trim" / corner
        picked = int(figures(folder / "command.log", ["code"])["code"])
        for code in sorted({*CODES, picked}):
            plot = raw.last(folder / f"code{code}" / "trim_step.raw")
            time, out = plot["time"], plot["v(voutp)"] - plot["v(voutn)"]
            final = final_value(time, out, FINAL)
            shown = (time >= FLIP - BEFORE) & (time <= FLIP + AFTER)
            after = 1e9 * (time[shown] - FLIP)
            name = f"code {code}" + (" (picked)" if code == picked else "")
            axes[0, column].plot(after, out[shown], label=name)
            axes[1, column].plot(after, 1e6 * (out[shown] - final), label=name)
        axes[0, column].set_title(f"1 V step, {corner}")
        axes[1, column].axhspan(-BAND_UV, BAND_UV, color="grey", alpha=0.2, linewidth=0)
        axes[1, column].set_ylim(-5 * BAND_UV, 5 * BAND_UV)
        axes[1, column].set_xlabel("time from the decision flip (ns)")
        axes[0, column].legend(loc="lower right")
    axes[0, 0].set_ylabel("differential output (V)")
    axes[1, 0].set_ylabel("from final value (uV)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
    save(figure, "step.png", f"{label}: bench trim, tt and ss_hot; grey band 0.01 % of 1 V")


def bode(run, label):
    plt = pyplot()
    folder = run / "spec" / "loop" / "tt"
    margins = table_of(folder / "command.log")
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for code in CODES:
        frequency, magnitude, phase = main_loop(folder / f"code{code}" / "main_loop.txt")
        index = list(margins["code"]).index(code)
        name = f"code {code}, PM {margins['pm_deg'][index]:.1f} deg at {margins['pm_unity_mhz'][index]:.0f} MHz"
        magnitude_axis.semilogx(frequency, magnitude, label=name)
        phase_axis.semilogx(frequency, phase, label=name)
    magnitude_axis.axhline(0, color="grey", linewidth=0.6)
    phase_axis.axhline(-180, color="grey", linewidth=0.6)
    magnitude_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    magnitude_axis.set_title("Gain-of-two loop in the amplify phase, tt")
    magnitude_axis.legend()
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, "bode.png", f"{label}: bench loop, tt")


def noise(run, label):
    """Each block's share of the output noise power, at the worst code of every noise run.

    The noise bench prints only each generator's noise integrated over
    10 kHz to 10 GHz, and no density against frequency, so the shares are
    drawn as bars and not as a spectrum.
    """
    plt = pyplot()
    bench = run / "spec" / "noise"
    shares = ["ota", "booster_p", "booster_n", "cmfb", "bias", "other", "sampled"]
    names = [f"share_{name}_pct" for name in shares]
    runs = [corner + suffix for suffix in ("", "_temp_105") for corner in CORNERS]
    found = {}
    for name in runs:
        if not (bench / name).is_dir():
            raise CurveError(f"{bench / name}: no such folder")
        found[name] = figures(bench / name / "command.log", ["out_uv", "worst_code", *names])
    figure, axis = plt.subplots(figsize=SIZE)
    left = np.zeros(len(runs))
    for share, name in zip(shares, names):
        widths = np.array([found[each][name] for each in runs])
        axis.barh(runs, widths, left=left, label="sampled kT/C" if share == "sampled" else share)
        left += widths
    for row, each in enumerate(runs):
        axis.text(101, row, f"{found[each]['out_uv']:.1f} uV, code {found[each]['worst_code']:.0f}",
                  va="center", fontsize=6)
    axis.set_xlim(0, 135)
    axis.invert_yaxis()
    axis.set_xlabel("share of the output noise power (%)")
    axis.set_title("Output noise by block at the worst code")
    axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=len(shares))
    save(figure, "noise.png", f"{label}: bench noise, .noise plus kT/C, every corner at its own and at 105 C")


def gain(run, label):
    plt = pyplot()
    bench = run / "spec" / "dcgain"
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    for axis, corner in zip(axes, ("tt", "ss_hot")):
        folders = sample_folders(bench, corner)
        worst = min(folders, key=lambda folder: figures(folder / "command.log", ["gain_swing_db"])["gain_swing_db"])
        for code in CODES:
            swing, decibels = incremental_gain(*swing_sweep(raw.read(worst / f"code{code}" / "dcgain.raw")[0]))
            axis.plot(swing, decibels, label=f"code {code}")
        axis.plot([-0.5, 0.5], [72, 72], "k_", markersize=8)
        axis.plot([0], [80], "k_", markersize=8)
        axis.set_title(f"{corner}, " + worst.name.replace(f"{corner}_", "").replace("_", " "))
        axis.set_xlabel("differential output (V)")
        axis.set_xlim(-0.56, 0.56)
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="lower center")
    axes[0].set_ylabel("incremental DC gain (dB)")
    axes[0].set_ylim(60, 100)
    save(figure, "gain.png", f"{label}: bench dcgain, 20 mV sweep, sample lowest at +-0.5 V; "
                             "bars at the limits 80 and 72 dB")


def trim_table(run, label):
    plt = pyplot()
    figure, (difference_axis, settle_axis) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        log = run / "spec" / "trim" / corner / "command.log"
        table = table_of(log)
        picked = figures(log, ["code"])["code"]
        line, = difference_axis.semilogy(table["code"], table["difference_uv"], "o-", markersize=3, label=corner)
        settle_axis.plot(table["code"], table["settle_ns"], "o-", markersize=3, color=line.get_color(), label=corner)
        at = list(table["code"]).index(picked)
        difference_axis.plot(picked, table["difference_uv"][at], "s", markersize=7, fillstyle="none",
                             color=line.get_color())
        settle_axis.plot(picked, table["settle_ns"][at], "s", markersize=7, fillstyle="none", color=line.get_color())
    difference_axis.set_ylabel("procedure difference, 30 to 90 ns (uV)")
    settle_axis.set_ylabel("1 V step settling to 0.01 % (ns)")
    for axis in (difference_axis, settle_axis):
        axis.set_xlabel("trim code")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend()
    difference_axis.set_title("Tester's difference")
    settle_axis.set_title("Settling time")
    save(figure, "trim.png", f"{label}: bench trim, every corner; squares at the picked code")


def model_folder(run, corner, what):
    folder = run / "spec" / "model" / corner
    if not folder.is_dir():
        print(f"curves: {what} skipped: {folder} does not exist, so the model bench has not run")
        return None
    return folder


def model_spectrum(run, label, corner="tt"):
    folder = model_folder(run, corner, "model spectrum")
    if folder is None:
        return
    # laboost.spectrum comes with the model, so it is loaded only when a model run is there
    from laboost import spectrum

    plt = pyplot()
    path = folder / MODEL_RECORD
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    try:
        record = spectrum.read_record(path)
        found = spectrum.analyse_record(record)
    except spectrum.SpectrumError as error:
        raise CurveError(str(error)) from None
    n = len(record.samples)
    frequency = np.arange(len(found.power)) * record.fs / n
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(found.power / found.power[found.cycles])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency / 1e6, level, linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Model output spectrum, {corner}, SFDR {found.sfdr_dbc:.1f} dBc")
    axis.grid(True, linewidth=0.3)
    save(figure, "model_spectrum.png", f"{label}: bench model, {corner}, {n} samples")


def model_step(run, label, corner="tt"):
    """The model's 1 V step beside the transistors' at the code that the model bench picks, both from the flip."""
    folder = model_folder(run, corner, "model step")
    if folder is None:
        return
    plt = pyplot()
    code = int(figures(folder / "command.log", ["code", "settle_error_pct"])["code"])
    time, model = columns(folder / MODEL_STEP, 2)
    plot = raw.last(folder / f"step{code}" / "trim_step.raw")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(1e9 * time, model, label="model")
    axis.plot(1e9 * (plot["time"] - FLIP), plot["v(voutp)"] - plot["v(voutn)"], "--", label="transistors")
    axis.set_xlim(-1e9 * BEFORE, 1e9 * AFTER)
    axis.set_xlabel("time from the decision flip (ns)")
    axis.set_ylabel("differential output (V)")
    axis.set_title(f"1 V step of the model and the transistors, {corner}, code {code}")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    save(figure, "model_step.png", f"{label}: bench model, {corner}")


# ---------------------------------------------------------------- main

PLOTS = [step, bode, noise, gain, trim_table, model_spectrum, model_step]


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    run, label = Path(argv[1]), argv[2]
    if not (run / "spec").is_dir():
        sys.exit(f"curves: {run} holds no spec folder of a sign-off run")
    try:
        for plot in PLOTS:
            plot(run, label)
    except (CurveError, raw.RawError, SettleError, OSError) as error:
        sys.exit(f"curves: {error}")


if __name__ == "__main__":
    main(sys.argv)
