# ----------------------------------------------------------------------
# test_agreement.py       Tests of the model's settling comparison
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from laboost import agreement, model
from laboost.agreement import AgreementError, differences, largest


def test_difference_is_a_share_of_the_transistors_time():
    # 30 ns against 25 ns is 20 % of the transistors' 25 ns, not of the model's 30 ns
    found = differences({0: 30e-9, 4: 20e-9, 7: 25e-9}, {0: 25e-9, 4: 25e-9, 7: 25e-9})
    assert found == {0: pytest.approx(20.0), 4: pytest.approx(20.0), 7: pytest.approx(0.0)}


@pytest.mark.parametrize("order", [(0, 4, 7), (7, 4, 0)])
def test_largest_difference_in_either_order(order):
    modelled = {0: 21e-9, 4: 33e-9, 7: 41e-9}
    transistor = {0: 20e-9, 4: 30e-9, 7: 40e-9}
    found = differences({code: modelled[code] for code in order}, {code: transistor[code] for code in order})
    code, error = largest(found)
    assert code == 4
    assert error == pytest.approx(10.0)


def test_nothing_to_compare_fails():
    with pytest.raises(AgreementError, match="no code"):
        largest({})


@pytest.mark.parametrize("side", ["model", "transistor"])
def test_step_that_does_not_settle_fails(side):
    modelled = {0: 21e-9, 4: 33e-9, 7: 41e-9}
    transistor = {0: 20e-9, 4: 30e-9, 7: 40e-9}
    (modelled if side == "model" else transistor)[7] = math.inf
    with pytest.raises(AgreementError, match=f"the {side} step at code 7 does not settle"):
        differences(modelled, transistor)


def test_missing_code_fails():
    with pytest.raises(AgreementError, match="codes"):
        differences({0: 21e-9, 4: 33e-9, 7: 41e-9}, {0: 20e-9, 7: 40e-9})


def test_codes_are_the_ends_and_the_middle():
    assert agreement.STEP_CODES == (0, 4, 7)


def test_written_step_starts_at_the_flip(tmp_path):
    time = np.linspace(0, 100e-9, 1001)
    output = np.where(time < model.FLIP, -0.5, 0.5)
    path = tmp_path / "step.txt"
    agreement.write_step(path, time, output, 7)
    assert "code 7" in path.read_text().split("\n")[0]
    data = np.loadtxt(path)
    assert data[0, 0] == pytest.approx(0.0, abs=1e-12)
    assert data[-1, 0] == pytest.approx(100e-9 - model.FLIP)
    assert np.all(data[:, 1] == 0.5)
