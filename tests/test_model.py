# ----------------------------------------------------------------------
# test_model.py           Tests of the stage model
# ----------------------------------------------------------------------

import math
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from laboost import model, spectrum
from laboost.model import Booster, ModelError

CASE = Path(__file__).parent / "cases" / "model.toml"
EXAMPLE = model.load(CASE)


def ideal(stage=EXAMPLE, unity_n=1.0, feedforward=False):
    """The example with every large-signal limit far away: no slewing, infinite gain, flat R_on, no noise.

    Without feedforward it is the paper's H_n alone.
    """
    booster = Booster(unity_n * stage.gbw_hz, 7 * stage.gbw_hz, 1e6)
    return replace(stage, slew_v_per_us=1e6, boost_p={code: booster for code in model.CODES},
                   transfer_in_v=np.zeros_like(stage.transfer_out_v), ron_ohm=np.full_like(stage.ron_in_v, 60.0),
                   temp_k=1e-12, feedforward=feedforward)


def hn_settling(px_n, pf2_n, wu_n, span=60.0):
    """Normalised 0.01 % settling time of H_n's unit step."""
    t_n = np.linspace(0, span, 600_001)
    outside = np.flatnonzero(np.abs(model.hn_step(t_n, px_n, pf2_n, wu_n) - 1) > 1e-4)
    return t_n[outside[-1] + 1]


# ---------------------------------------------------------------- eq. (8) and (9)

def test_normalise():
    assert model.normalise(EXAMPLE, 4) == pytest.approx((3.5, 7.0, 1.0))
    assert model.normalise(EXAMPLE, 0)[2] == pytest.approx(39.17 / 80)


def test_hn_is_the_closed_loop_of_its_parts():
    px_n, pf2_n, wu_n = 3.2, 6.0, 1.3
    s_n = np.array([1e-3j, 0.1 + 0.5j, 2j, 5 - 1j, 30j])
    booster = wu_n / (s_n * (1 + s_n / pf2_n))
    loop = (1 / s_n) * px_n * (1 + booster) / (s_n + px_n * (1 + booster))
    assert model.hn(s_n, px_n, pf2_n, wu_n) == pytest.approx(loop / (1 + loop), rel=1e-12)
    assert model.hn(0, px_n, pf2_n, wu_n) == pytest.approx(1.0)


def test_hn_step_against_inverse_by_quadrature():
    px_n, pf2_n, wu_n = 3.5, 7.0, 1.0
    omega = np.linspace(1e-4, 400, 400_001)
    for t_n in (2.0, 6.0, 12.0):
        # step response = 1/2 + (1/pi) integral of Im(H e^{jwt}) / w, truncated where H has fallen away
        integrand = np.imag(model.hn(1j * omega, px_n, pf2_n, wu_n) * np.exp(1j * omega * t_n)) / omega
        value = 0.5 + np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(omega)) / math.pi
        assert model.hn_step(t_n, px_n, pf2_n, wu_n) == pytest.approx(value, abs=2e-3)


# ---------------------------------------------------------------- amplify phase

@pytest.mark.parametrize("unity_n", [0.4, 1.0, 2.0])
def test_step_matches_hn(unity_n):
    stage = ideal(unity_n=unity_n)
    loop = model.Loop(stage, [stage.boost_p[4]])
    _, time, out = loop.advance(loop.reset(1), np.array([0.3]), 60e-9, trace=True)
    expected = 0.3 * model.hn_step(time * 2 * math.pi * stage.gbw_hz, 3.5, 7.0, unity_n)
    assert np.abs(out[:, 0] - expected).max() < 0.3 * 1e-6


def test_static_gain_follows_the_transfer():
    loop = model.Loop(EXAMPLE, [EXAMPLE.boost_p[4]] * 3)
    targets = np.array([-0.5, 0.0, 0.5])
    out = loop.advance(loop.reset(3), targets, 100e-9)[3]
    needed = np.interp(out, EXAMPLE.transfer_out_v, EXAMPLE.transfer_in_v) / EXAMPLE.beta
    assert out + needed == pytest.approx(targets, abs=1e-9)
    assert out[2] - 0.5 == pytest.approx(-0.44880e-3 / 0.45, rel=1e-3)


def test_ota_slews_at_its_rate():
    """Once the booster has caught up the output moves at the slew rate. Before that the
    cascode current overshoots the pair's by the booster loop's own step response."""
    stage = replace(ideal(), slew_v_per_us=20.0)
    loop = model.Loop(stage, [stage.boost_p[4]])
    state, time, out = loop.advance(loop.reset(1), np.array([2.0]), 50e-9, trace=True)
    rate = np.diff(out[:, 0]) / np.diff(time) / 1e6
    middle = time[1:] > 40e-9
    assert rate[middle] == pytest.approx(20.0, rel=1e-3)
    assert rate.max() < 1.25 * 20.0

    # the PMOS cascode gate then carries the slew current, C_L SR / g_m2
    assert state[2, 0] * loop.gate_scale == pytest.approx(4e-12 * 20e6 / 3e-3, rel=1e-3)


def test_booster_output_slews_at_its_rate():
    booster = Booster(80e6, 560e6, 10.0)
    stage = replace(ideal(), boost_p={code: booster for code in model.CODES})
    loop = model.Loop(stage, [booster])
    state, gates = loop.reset(1), []
    for _ in range(400):
        state = loop.advance(state, np.array([1.0]), 40e-12, 40e-12)
        gates.append(state[2, 0] * loop.gate_scale)
    rate = np.abs(np.diff(gates)) / 40e-12 / 1e6
    assert rate.max() == pytest.approx(10.0, rel=0.01)
    assert rate.max() <= 10.0 * (1 + 1e-6)


def test_booster_slewing_slows_the_step():
    slow = replace(EXAMPLE.boost_p[4], slew_v_per_us=5.0)
    nominal, slowed = model.settle_times(EXAMPLE, [EXAMPLE.boost_p[4], slow])
    assert slowed > nominal + 1e-9


# ---------------------------------------------------------------- sampling

def test_tracking_through_a_flat_resistance():
    stage = ideal()
    omega = 2 * math.pi * 4.9e6
    instants = np.linspace(0, 1e-6, 64)
    held = model.track(stage, lambda time: 0.25 * np.sin(omega * time), instants)
    tau = 60.0 * stage.cap_f
    expected = 0.25 / math.hypot(1, omega * tau) * np.sin(omega * instants - math.atan(omega * tau))
    assert held == pytest.approx(expected, abs=1e-9)


def test_linear_ron_cancels_between_the_sides():
    """A resistance linear in the input is odd about VCM, so the sides cancel to second order in its slope."""
    linear = replace(ideal(), ron_ohm=60 + 20 * (EXAMPLE.ron_in_v - 0.6))
    bowl = replace(ideal(), ron_ohm=60 + 400 * (EXAMPLE.ron_in_v - 0.6) ** 2)
    cycles, n = 31, 64
    levels = []
    for stage in (linear, bowl):
        sampled, _ = model.sample_sine(stage, 0.25, cycles, n, np.random.default_rng(0))
        power = np.abs(np.fft.rfft(sampled)) ** 2
        levels.append(10 * math.log10(power[spectrum.folded(3, cycles, n)] / power[cycles]))
    assert levels[0] < -130
    assert -110 < levels[1] < -60


def test_kt_c_noise():
    stage = replace(ideal(), temp_k=300.0)
    assert model.kt_c_sigma(stage) == pytest.approx(math.sqrt(1.380649e-23 * 300.0 / 2e-12))
    quiet, _ = model.sample_sine(ideal(), 0.25, 1021, 2048, np.random.default_rng(5))
    noisy, _ = model.sample_sine(stage, 0.25, 1021, 2048, np.random.default_rng(5))
    again, _ = model.sample_sine(stage, 0.25, 1021, 2048, np.random.default_rng(5))
    assert np.std(noisy - quiet) == pytest.approx(45.5e-6, rel=0.06)
    assert np.array_equal(noisy, again)


# ---------------------------------------------------------------- records

def test_ideal_records():
    found = model.sfdr_records(ideal(), 4, n=256)
    assert found["cycles"] == 127
    assert found["sfdr_dbc"] > 150
    assert found["spectrum"].amplitude == pytest.approx(0.5 / math.hypot(1, 2 * math.pi * 127 / 256 * 10e6 * 120e-12),
                                                        rel=1e-7)
    assert found["spectrum_backend"].amplitude == pytest.approx(0.495, rel=1e-3)
    assert found["residue_peak_v"] <= 0.5


def test_record_third_harmonic_from_the_transfer():
    """The transfer's cubic term 1.5549e-4 vout^3, over beta, gives HD3 = c A^2 / (4 beta) at A = 0.5 V."""
    stage = replace(EXAMPLE, ron_ohm=np.full_like(EXAMPLE.ron_in_v, 60.0), temp_k=1e-12)
    found = model.sfdr_records(stage, 4, n=256)
    expected = 20 * math.log10(1.5549e-4 * 0.25 / (4 * 0.45))
    assert found["spectrum"].harmonics_dbc[3] == pytest.approx(expected, abs=0.1)
    assert found["sfdr_dbc"] == pytest.approx(-expected, abs=0.1)


def test_decisions():
    assert list(model.decisions(EXAMPLE, np.array([-0.3, -0.126, -0.124, 0.0, 0.124, 0.126]))) == [-1, -1, 0, 0, 0, 1]


def test_near_nyquist():
    assert model.near_nyquist(4096) == 2039
    assert model.near_nyquist(256) == 127


# ---------------------------------------------------------------- trim procedure and the 1 V step

@pytest.mark.parametrize("unity_n", [0.4, 1.0])
def test_procedure_reads_the_hn_step(unity_n):
    """The amplify phase starts one 0.7 ns gap after the clock edge, (50 - 48.6) / 2 ns."""
    stage = ideal(unity_n=unity_n)
    gbw = 2 * math.pi * stage.gbw_hz
    expected = 0.5 * abs(model.hn_step(gbw * (90e-9 - 0.7e-9), 3.5, 7.0, unity_n)
                         - model.hn_step(gbw * (30e-9 - 0.7e-9), 3.5, 7.0, unity_n))
    assert model.procedure(stage, [4])[4] == pytest.approx(expected, rel=1e-3, abs=1e-12)


def test_pick_follows_the_booster():
    code, differences = model.pick_code(EXAMPLE)
    assert code == min(differences, key=differences.get)
    moved = dict(EXAMPLE.boost_p)
    moved[2], moved[code] = moved[code], moved[2]
    assert model.pick_code(replace(EXAMPLE, boost_p=moved))[0] == 2


@pytest.mark.parametrize("delay", [0.0, 1e-9])
def test_settle_time_of_the_linear_step(delay):
    """Timed from the decision pin, so a decode delay adds to it."""
    stage = replace(ideal(), decision_delay_s=delay)
    expected = hn_settling(3.5, 7.0, 1.0) / (2 * math.pi * stage.gbw_hz) + delay
    assert model.settle_time(stage, 4) == pytest.approx(expected, abs=0.05e-9)


def test_flip_kicks_the_output_through_cf():
    """beta Cf / C_L = 0.45 x 2 pF / 4 pF of the 1 V move, the wrong way, at the flip."""
    stage = replace(ideal(feedforward=True), decision_delay_s=0.5e-9)
    time, outputs = model.step_traces(stage, [stage.boost_p[4]], step=10e-12)
    flip = np.searchsorted(time, model.FLIP + 0.5e-9)
    assert stage.kick == pytest.approx(0.225)
    assert outputs[flip + 1, 0] - outputs[flip - 1, 0] == pytest.approx(-0.225, abs=2e-3)


def test_kick_adds_settling_time():
    assert model.settle_time(ideal(feedforward=True), 4) > model.settle_time(ideal(), 4) + 0.1e-9


def test_fast_fold_node_keeps_the_integration_stable():
    """P_X at 4 GHz is past the stability bound of the 200 ps coarse step, so the step is shortened."""
    stage = replace(EXAMPLE, px_hz=4e9)
    assert model.Loop(stage, [stage.boost_p[4]]).longest_step < 50e-12
    assert math.isfinite(model.settle_time(stage, 4))


def test_settle_change_around_a_code():
    found = model.settle_change(EXAMPLE, 4)
    assert found["minus_s"] > found["nominal_s"] > found["plus_s"]
    assert found["minus_pct"] == pytest.approx(100 * (found["minus_s"] / found["nominal_s"] - 1))


# ---------------------------------------------------------------- parameters

def test_load_rejects_bad_sets(tmp_path):
    data = CASE.read_text()
    for broken in (data.replace("gbw_hz        = 80e6", ""),
                   data.replace("out_v = [-0.60, -0.55", "out_v = [-0.55, -0.60"),
                   data.replace("7 = { unity_hz = 104.12e6", "8 = { unity_hz = 104.12e6"),
                   data.replace("beta          = 0.45", "beta          = -0.45"),
                   data + "\n[garbled\n"):
        path = tmp_path / "model.toml"
        path.write_text(broken)
        with pytest.raises(ModelError):
            model.load(path)


def test_example_is_typed_as_its_header_says():
    data = tomllib.loads(CASE.read_text())
    out = np.array(data["transfer"]["out_v"])
    vid = 0.4e-3 + out / 17783 + 4.974e-6 * out**2 + 1.5549e-4 * out**3
    assert data["transfer"]["in_v"] == pytest.approx(vid, abs=1e-8)
