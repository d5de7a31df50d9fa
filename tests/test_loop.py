import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("loop", Path(__file__).resolve().parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def poles_from_tau(tau_ps):
    return [1 / (2 * math.pi * tau * 1e-12) for tau in tau_ps]


def test_even_steps_give_one():
    assert loop.min_step_share(poles_from_tau(5 + np.arange(16))) == pytest.approx(1.0)


def test_one_short_step():
    # steps of 1 ps with one of 0.4 ps, mean (14 + 0.4) / 15
    tau = np.concatenate([[5.0], 5 + np.cumsum([1.0] * 7 + [0.4] + [1.0] * 7)])
    assert loop.min_step_share(poles_from_tau(tau)) == pytest.approx(0.4 / (14.4 / 15))


@pytest.mark.parametrize("where", [0, 14])
def test_short_step_found_at_either_end(where):
    steps = [2.0] * 15
    steps[where] = 1.0
    tau = np.concatenate([[5.0], 5 + np.cumsum(steps)])
    assert loop.min_step_share(poles_from_tau(tau)) == pytest.approx(1.0 / (29.0 / 15))


def test_fall_is_negative():
    steps = [1.0] * 15
    steps[7] = -0.5
    tau = np.concatenate([[5.0], 5 + np.cumsum(steps)])
    assert loop.min_step_share(poles_from_tau(tau)) < 0


def test_poles_in_the_wrong_order_fail():
    # f_F must fall with the code: reversed, the time constant falls
    with pytest.raises(ValueError):
        loop.min_step_share(poles_from_tau(5 + np.arange(16))[::-1])


@pytest.mark.parametrize("poles", [[], [10e9] * 15, [10e9] * 15 + [float("nan")], [10e9] * 15 + [0.0]])
def test_bad_input_fails(poles):
    with pytest.raises(ValueError):
        loop.min_step_share(poles)
