# ----------------------------------------------------------------------
# model.py                Python model of errors, noise and settling
# ----------------------------------------------------------------------
"""The small-signal part follows "A New Modeling and Optimization of
Gain-Boosted Cascode Amplifier for High-Speed and Low-Voltage Applications",
section II: the booster of eq. (5), the closed loop of eq. (7), normalised by
eq. (8) to H_n(s) of eq. (9). The gain-of-two loop is mapped onto the paper's
unity-gain case by A -> beta A, so GBW is the loop's own, beta g_m1 / C_L.

Every voltage of the amplify phase is carried in output volts. The states are
the fold node X, the booster's inner node (its second pole), the booster
output (its dominant pole, an integrator) and the differential output. Three
large-signal limits are laid over them: the input pair's current saturates,
the booster output slews, and the static gain follows the core's DC transfer.

The model leaves the paper where the stage is not a unity-gain buffer. When
the decision flips, the sampling capacitors' bottom plates step, and the
charge that reaches the output through Cf moves it the wrong way before the
OTA can answer. This is the feedforward zero at g_m1 / Cf of the stage's
input-to-output transfer. The loop gain has no such zero, so the paper's
H_n(s) and the fit of the loop bench stay as they are, and the step is
applied at the output as beta Cf / C_L of the move of the ideal output, with
C_L from GBW = beta g_m1 / C_L. The flip itself lands on the bottom plates
one decision delay after the decision pins, as an equivalent ideal step.
"""

import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path
from time import perf_counter

import numpy as np

from . import spectrum
from .settle import SettleError, best, settling_time

BOLTZMANN = 1.380649e-23
ROOT_TWO = math.sqrt(2)
CODES = range(8)
NOMINAL = 4

# integration steps
STEP = 40e-12
COARSE_STEP = 200e-12

# Runge-Kutta steps are kept to this many over the fastest small-signal rate,
# inside the method's stability bound of about 2.8.
STABLE_STEP = 1.0
FINE_SPAN = 150e-9
TRACK_STEP = 10e-12
TRACK_SPAN = 40

# tester procedure, times after the clock edge that starts the amplify phase
EARLY_READ = 30e-9
LATE_READ = 90e-9
PROCEDURE_IN = 0.5

RESIDUE_RANGE = 0.5

# the 1 V step, on the time axis of the trim step bench from its clock edge at 320 ns
FLIP = 30e-9
STOP = 360e-9
FINAL = (340e-9, 360e-9)


class ModelError(Exception):
    """The parameters cannot drive the model."""


# ---------------------------------------------------------------- parameters

@dataclass(frozen=True)
class Booster:
    unity_hz: float
    second_pole_hz: float
    slew_v_per_us: float


@dataclass(frozen=True, eq=False)
class Stage:
    gbw_hz: float
    px_hz: float
    beta: float
    slew_v_per_us: float
    boost_p: dict
    boost_n: dict
    transfer_out_v: np.ndarray
    transfer_in_v: np.ndarray
    ron_in_v: np.ndarray
    ron_ohm: np.ndarray
    cap_f: float = 2e-12
    temp_k: float = 300.15
    vrefp: float = 0.85
    vrefn: float = 0.35
    vcm: float = 0.6
    amplify_s: float = 48.6e-9
    fs: float = 10e6
    load_f: float = 4e-12
    cascode_gm_s: float = 3e-3
    decision_delay_s: float = 0.0
    feedforward: bool = True

    def __post_init__(self):
        for name in ("transfer_out_v", "transfer_in_v", "ron_in_v", "ron_ohm"):
            object.__setattr__(self, name, np.asarray(getattr(self, name), float))
        for name in ("gbw_hz", "px_hz", "beta", "slew_v_per_us", "cap_f", "temp_k", "amplify_s", "fs",
                     "load_f", "cascode_gm_s"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        for names in (("transfer_out_v", "transfer_in_v"), ("ron_in_v", "ron_ohm")):
            first, second = (getattr(self, name) for name in names)
            if first.ndim != 1 or first.shape != second.shape or len(first) < 2:
                raise ModelError(f"{names[0]} and {names[1]} must be equal arrays of two points or more")
            if np.any(np.diff(first) <= 0):
                raise ModelError(f"{names[0]} must rise")
        if np.any(self.ron_ohm <= 0):
            raise ModelError("ron_ohm must be positive")
        for name in ("boost_p", "boost_n"):
            missing = [code for code in CODES if code not in getattr(self, name)]
            if missing:
                raise ModelError(f"{name} has no code {missing[0]}")
        if self.amplify_s >= 0.5 / self.fs:
            raise ModelError("the amplify phase must be shorter than half the clock period")

    @property
    def reference(self):
        return self.vrefp - self.vrefn

    @property
    def kick(self):
        """Output move through Cf per volt of move of the ideal output, Cf = cap_f."""
        return self.beta * self.cap_f / self.load_f if self.feedforward else 0.0

    @property
    def gap_s(self):
        """Non-overlap gap between the clock edge and the amplify phase."""
        return (0.5 / self.fs - self.amplify_s) / 2


def load(path):
    """A Stage from a TOML file with [stage], [transfer], [switch], [boost_p] and [boost_n]."""
    try:
        data = tomllib.loads(Path(path).read_text())
        boosters = {name: {int(code): Booster(**values) for code, values in data[name].items()}
                    for name in ("boost_p", "boost_n")}
        return Stage(**data["stage"], **boosters,
                     transfer_out_v=data["transfer"]["out_v"], transfer_in_v=data["transfer"]["in_v"],
                     ron_in_v=data["switch"]["in_v"], ron_ohm=data["switch"]["ron_ohm"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None


def extended(x, table_x, table_y):
    """Table lookup, linear inside and along the end segments outside."""
    found = np.interp(x, table_x, table_y)
    if x.min() < table_x[0] or x.max() > table_x[-1]:
        low = table_y[0] + (x - table_x[0]) * (table_y[1] - table_y[0]) / (table_x[1] - table_x[0])
        high = table_y[-1] + (x - table_x[-1]) * (table_y[-1] - table_y[-2]) / (table_x[-1] - table_x[-2])
        found = np.where(x < table_x[0], low, np.where(x > table_x[-1], high, found))
    return found


# ---------------------------------------------------------------- eq. (8) and (9)

def normalise(stage, code, booster=None):
    """(px_n, pf2_n, wu_n) of eq. (8) at a code of booster_p.

    unity_hz is the boosting loop's own unity-gain frequency, w_u / (1 + eta),
    so it enters without the body-effect factor.
    """
    booster = booster or stage.boost_p[code]
    return stage.px_hz / stage.gbw_hz, booster.second_pole_hz / stage.gbw_hz, booster.unity_hz / stage.gbw_hz


def hn(s_n, px_n, pf2_n, wu_n):
    """H_n(s_n) of eq. (9)."""
    s_n = np.asarray(s_n, complex)
    numerator = px_n * (s_n**2 + pf2_n * s_n + pf2_n * wu_n)
    denominator = (s_n**4 + (px_n + pf2_n) * s_n**3 + px_n * (1 + pf2_n) * s_n**2
                   + px_n * pf2_n * (1 + wu_n) * s_n + px_n * pf2_n * wu_n)
    return numerator / denominator


def hn_step(t_n, px_n, pf2_n, wu_n):
    """Unit step response of H_n at normalised times t_n = t GBW, by partial fractions."""
    numerator = px_n * np.array([1, pf2_n, pf2_n * wu_n])
    denominator = np.array([1, px_n + pf2_n, px_n * (1 + pf2_n), px_n * pf2_n * (1 + wu_n), px_n * pf2_n * wu_n])
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise ModelError("H_n has a pole in the right half plane")
    spacing = np.abs(poles[:, None] - poles[None, :]) + np.eye(len(poles))
    if spacing.min() < 1e-6 * np.abs(poles).max():
        raise ModelError("H_n has a repeated pole, which partial fractions cannot take")
    residues = np.polyval(numerator, poles) / (poles * np.polyval(np.polyder(denominator), poles))
    t_n = np.asarray(t_n, float)
    return 1 + np.real(np.sum(residues[:, None] * np.exp(np.outer(poles, t_n)), axis=0)).reshape(t_n.shape)


# ---------------------------------------------------------------- amplify phase

def saturate(value, limit):
    """A square-law pair's current, limit f(value / limit), of unit small-signal slope."""
    ratio = np.minimum(np.maximum(value / limit, -ROOT_TWO), ROOT_TWO)
    return limit * ratio * np.sqrt(1 - ratio**2 / 4)


class Loop:
    """The amplify phase of one or more lanes (samples or codes), all at once.

    Frequencies are in rad/s. The drive limit is the OTA slew rate in output
    volts over GBW. The booster output, carried in output volts, is turned into
    the PMOS cascode gate's volts by GBW C_L / g_m2, which sets its rate limit.
    """

    def __init__(self, stage, boosters):
        boosters = list(boosters)
        self.stage = stage
        self.gbw = 2 * math.pi * stage.gbw_hz
        self.px = 2 * math.pi * stage.px_hz
        self.pf2 = 2 * math.pi * np.array([each.second_pole_hz for each in boosters])
        self.unity = 2 * math.pi * np.array([each.unity_hz for each in boosters])
        self.limit = stage.slew_v_per_us * 1e6 / self.gbw
        self.gate_scale = self.gbw * stage.load_f / stage.cascode_gm_s
        self.gate_rate = np.array([each.slew_v_per_us for each in boosters]) * 1e6 / self.gate_scale
        self.longest_step = STABLE_STEP / self.fastest_rate()

    def fastest_rate(self):
        """Largest eigenvalue magnitude in 1/s of the small-signal loop, over the lanes."""
        found = 0.0
        for second, unity in zip(self.pf2, self.unity):
            jacobian = np.array([[-self.px, 0, -self.px, -self.px], [second, -second, 0, 0], [0, unity, 0, 0],
                                 [self.gbw, 0, self.gbw, 0]])
            found = max(found, float(np.abs(np.linalg.eigvals(jacobian)).max()))
        return found

    def needed(self, out):
        """OTA input difference that holds each output, referred to the output by 1 / beta."""
        return extended(out, self.stage.transfer_out_v, self.stage.transfer_in_v) / self.stage.beta

    def slope(self, state, target):
        fold, inner, gate, out = state
        drive = saturate(target - out - self.needed(out), self.limit)
        found = np.empty_like(state)
        found[0] = self.px * (drive - fold - gate)
        found[1] = self.pf2 * (fold - inner)
        found[2] = saturate(self.unity * inner, self.gate_rate)
        found[3] = self.gbw * (fold + gate)
        return found

    def reset(self, lanes):
        """State at the start of the amplify phase: output shorted to zero, the booster holding X."""
        state = np.zeros((4, lanes))
        state[2] = saturate(-self.needed(np.zeros(lanes)), self.limit)
        return state

    def flip(self, state, before, after):
        """State just after the ideal output moves from before to after, with the output kicked through Cf."""
        state = state.copy()
        state[3] -= self.stage.kick * (np.asarray(after, float) - np.asarray(before, float))
        return state

    def advance(self, state, target, duration, step=STEP, trace=False):
        """State after duration by fourth-order Runge-Kutta, and the output at every step if trace."""
        step = min(step, self.longest_step)
        count = max(1, math.ceil(duration / step - 1e-9))
        h = duration / count
        outputs = [state[3].copy()] if trace else None
        for _ in range(count):
            k1 = self.slope(state, target)
            k2 = self.slope(state + h / 2 * k1, target)
            k3 = self.slope(state + h / 2 * k2, target)
            k4 = self.slope(state + h * k3, target)
            state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            if trace:
                outputs.append(state[3].copy())
        if not np.all(np.isfinite(state)):
            raise ModelError("the amplify phase diverged")
        if trace:
            return state, np.linspace(0, duration, count + 1), np.array(outputs)
        return state


# booster_n boosts the NMOS cascodes of the load, which reach the output only
# through G_L. The paper's simplification g_m >> g_ds drops G_L, so booster_n
# is left out of the settling; its static share is in the DC transfer table.

def amplify(stage, code, targets, step=STEP):
    """Output at the end of the amplify phase for each ideal output, every phase from the reset."""
    targets = np.asarray(targets, float)
    loop = Loop(stage, [stage.boost_p[code]] * len(targets))
    return loop.advance(loop.reset(len(targets)), targets, stage.amplify_s, step)[3]


# ---------------------------------------------------------------- sampling

def track(stage, source, instants):
    """Capacitor voltages at the sampling instants, tracked through R_on(v) from 40 time constants before.

    source gives the switch's input voltage at each time of an array shaped as
    instants. The top plate opens at the instant, so the bottom plate's
    voltage then is the sample.
    """
    instants = np.asarray(instants, float)
    span = TRACK_SPAN * stage.ron_ohm.max() * stage.cap_f
    count = math.ceil(span / TRACK_STEP)
    h = span / count

    def slope(time, held):
        driven = source(time)
        return (driven - held) / (extended(driven, stage.ron_in_v, stage.ron_ohm) * stage.cap_f)

    time = instants - span
    held = source(time)
    for _ in range(count):
        k1 = slope(time, held)
        k2 = slope(time + h / 2, held + h / 2 * k1)
        k3 = slope(time + h / 2, held + h / 2 * k2)
        k4 = slope(time + h, held + h * k3)
        held = held + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time = time + h
    return held


def kt_c_sigma(stage):
    """Differential kT/C noise of the sampled input, both capacitors and both sides, in V rms."""
    side = BOLTZMANN * stage.temp_k / (2 * stage.cap_f)
    return math.sqrt(2 * side)


def sample_sine(stage, amplitude, cycles, n, rng):
    """Differential sampled input of a coherent sine, and the ideal input at each instant.

    The kT/C noise is an estimate, added to each sample as Gaussian noise of
    the capacitors' sampled kT/C, because the transient itself is noiseless.
    """
    omega = 2 * math.pi * cycles * stage.fs / n
    instants = np.arange(n) / stage.fs
    sides = np.array([[1.0], [-1.0]])
    held = track(stage, lambda time: stage.vcm + sides * amplitude / 2 * np.sin(omega * time),
                 np.broadcast_to(instants, (2, n)))
    noise = rng.normal(0.0, kt_c_sigma(stage), n)
    return held[0] - held[1] + noise, amplitude * np.sin(omega * instants)


# ---------------------------------------------------------------- records

def near_nyquist(n):
    """Largest prime number of cycles below n / 2."""
    for cycles in range(n // 2 - 1, 1, -1):
        if all(cycles % divisor for divisor in range(2, math.isqrt(cycles) + 1)):
            return cycles
    raise ModelError(f"no prime below {n // 2}")


def decisions(stage, inputs):
    """1.5-bit sub-ADC decisions on the differential input."""
    threshold = stage.reference / 4
    return np.where(inputs > threshold, 1, np.where(inputs < -threshold, -1, 0))


def sfdr_records(stage, code, n=4096, seed=1):
    """Figures of two coherent near-Nyquist records through the model.

    The first holds D at 0 with 1 Vpp differential out. In the second the
    decisions follow the input and the output is read as the back-end sees it.
    Its input amplitude keeps the residue 10 mV inside +-0.5 V.
    """
    rng = np.random.default_rng(seed)
    cycles = near_nyquist(n)
    held_sampled, _ = sample_sine(stage, 0.25, cycles, n, rng)
    follow_sampled, follow_ideal = sample_sine(stage, (RESIDUE_RANGE + stage.reference - 0.01) / 2, cycles, n, rng)
    decided = decisions(stage, follow_ideal)

    targets = np.concatenate([2 * held_sampled, 2 * follow_sampled - decided * stage.reference])
    outputs = amplify(stage, code, targets)
    held, follow = outputs[:n], outputs[n:]
    backend = (follow + decided * stage.reference) / 2

    held_spectrum = spectrum.analyse(held, cycles)
    backend_spectrum = spectrum.analyse(backend, cycles)
    return {
        "sfdr_dbc": held_spectrum.sfdr_dbc,
        "sfdr_backend_dbc": backend_spectrum.sfdr_dbc,
        "sndr_db": held_spectrum.sndr_db,
        "sndr_backend_db": backend_spectrum.sndr_db,
        "cycles": cycles,
        "spectrum": held_spectrum,
        "spectrum_backend": backend_spectrum,
        "output": held,
        "backend": backend,
        "residue_peak_v": float(np.abs(follow).max()),
    }


# ---------------------------------------------------------------- trim procedure

def procedure(stage, codes=CODES):
    """{code: |v(90 ns) - v(30 ns)|} of the tester's 100 ns phase, +0.5 V in and D = +1, from the reset."""
    codes = list(codes)
    loop = Loop(stage, [stage.boost_p[code] for code in codes])
    target = np.full(len(codes), 2 * PROCEDURE_IN - stage.reference)
    state = loop.advance(loop.reset(len(codes)), target, EARLY_READ - stage.gap_s)
    early = state[3].copy()
    late = loop.advance(state, target, LATE_READ - EARLY_READ)[3]
    return dict(zip(codes, np.abs(late - early)))


def pick_code(stage):
    """(code, {code: difference}) as the tester picks it."""
    differences = procedure(stage)
    return best(differences)[0], differences


def step_traces(stage, boosters, step=STEP):
    """(time, outputs) of the 1 V step for each booster, on the bench's time axis from the clock edge.

    Vin is sampled at zero and D = +1 from the start of the amplify phase, so
    the output heads for -0.5 V from the reset. The decision pins flip to -1
    at 30 ns, and the bottom plates one decision delay later. The step is
    integrated finely for 150 ns after the flip and coarsely on to the final
    window.
    """
    loop = Loop(stage, boosters)
    lanes = len(boosters)
    flip = FLIP + stage.decision_delay_s
    segments = [(stage.gap_s, flip, -stage.reference, step), (flip, flip + FINE_SPAN, stage.reference, step),
                (flip + FINE_SPAN, STOP, stage.reference, COARSE_STEP)]
    state = loop.reset(lanes)
    times, outputs = [np.zeros(1)], [np.zeros((1, lanes))]
    previous = segments[0][2]
    for start, end, target, size in segments:
        state = loop.flip(state, np.full(lanes, previous), np.full(lanes, target))
        previous = target
        state, time, trace = loop.advance(state, np.full(lanes, target), end - start, size, trace=True)
        times.append(start + time[1:])
        outputs.append(trace[1:])
    return np.concatenate(times), np.concatenate(outputs)


def trace_settle(time, output):
    """0.01 % settling time from the flip of one trace of step_traces, inf where it does not settle."""
    try:
        return settling_time(time, output, FLIP, STOP, final_window=FINAL)
    except SettleError:
        return math.inf


def settle_times(stage, boosters, step=STEP):
    """0.01 % settling time of the 1 V step from the flip, one for each booster."""
    time, outputs = step_traces(stage, boosters, step)
    return [trace_settle(time, outputs[:, lane]) for lane in range(outputs.shape[1])]


def settle_time(stage, code, step=STEP):
    return settle_times(stage, [stage.boost_p[code]], step)[0]


def scaled(booster, factor):
    return replace(booster, unity_hz=booster.unity_hz * factor)


def settle_change(stage, code=NOMINAL, change=0.05):
    """Settling times at a code with booster f_u moved by -change, 0 and +change, and the moves in %."""
    boosters = [scaled(stage.boost_p[code], 1 + factor) for factor in (-change, 0.0, change)]
    low, nominal, high = settle_times(stage, boosters)
    return {"minus_s": low, "nominal_s": nominal, "plus_s": high,
            "minus_pct": 100 * (low / nominal - 1), "plus_pct": 100 * (high / nominal - 1)}


# ---------------------------------------------------------------- figures

def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m laboost.model PARAMETERS.toml")
    try:
        stage = load(sys.argv[1])
        picked, differences = pick_code(stage)
        settles = dict(zip(CODES, settle_times(stage, [stage.boost_p[code] for code in CODES])))
        change = settle_change(stage, picked)
        started = perf_counter()
        records = sfdr_records(stage, picked)
        elapsed = perf_counter() - started
    except (ModelError, SettleError, spectrum.SpectrumError) as error:
        sys.exit(f"model: {error}")

    print("code  difference_uv  settle_ns  unity_n")
    for code in CODES:
        print(f"{code:4d}  {differences[code] * 1e6:13.3f}  {settles[code] * 1e9:9.3f}"
              f"  {normalise(stage, code)[2]:7.3f}")
    print(f"code = {picked}")
    print(f"settle_ns = {settles[picked] * 1e9:.4f}")
    print(f"settle_minus5_pct = {change['minus_pct']:.3f}")
    print(f"settle_plus5_pct = {change['plus_pct']:.3f}")
    print(f"sfdr_dbc = {records['sfdr_dbc']:.3f}")
    print(f"sfdr_backend_dbc = {records['sfdr_backend_dbc']:.3f}")
    print(f"sndr_db = {records['sndr_db']:.3f}")
    print(f"sndr_backend_db = {records['sndr_backend_db']:.3f}")
    print(f"records_s = {elapsed:.2f}")


if __name__ == "__main__":
    main()
