# ==============================================================================
# test_settle.py   settling error and time constant on RC steps
# ==============================================================================

import numpy as np
import pytest

from ilium.settle import coupling_ratio, settle_error, time_constant, window_minimum

EDGE = 2e-9
START = 0.3
STEP = 0.4


def rc_step(tau, step=STEP):
    time = np.linspace(0.0, 60e-9, 6001)
    signal = START + step * (1.0 - np.exp(-np.clip(time - EDGE, 0.0, None) / tau))
    return time, signal


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
@pytest.mark.parametrize("step", [STEP, -STEP])
def test_error_at_8_ns(tau, step):
    time, signal = rc_step(tau, step)
    result = settle_error(time, signal, EDGE, 8e-9, 50e-9)
    expected = abs(step) * (np.exp(-8e-9 / tau) - np.exp(-50e-9 / tau))
    assert result["error"] == pytest.approx(expected, rel=0.01)
    assert result["final_error"] == result["error"]
    assert result["reference_error"] is None
    assert result["value"] == pytest.approx(START + step * (1 - np.exp(-8e-9 / tau)), abs=1e-6)


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_time_constant(tau):
    time, signal = rc_step(tau)
    assert time_constant(time, signal, EDGE, EDGE + 12 * tau) == pytest.approx(tau, rel=0.02)


def test_reference_takes_over_when_larger():
    time, signal = rc_step(1e-9)
    settled = START + STEP

    far = settle_error(time, signal, EDGE, 8e-9, 50e-9, reference=settled + 2e-3)
    expected = STEP * np.exp(-8.0) + 2e-3
    assert far["reference_error"] == pytest.approx(expected, rel=0.01)
    assert far["error"] == far["reference_error"] > far["final_error"]

    near = settle_error(time, signal, EDGE, 8e-9, 50e-9, reference=far["value"] + 1e-5)
    assert near["error"] == near["final_error"] > near["reference_error"]


@pytest.mark.parametrize("droop", [4e4, -4e4])
@pytest.mark.parametrize("step", [STEP, -STEP])
def test_droop_is_fitted_out(droop, step):
    time, signal = rc_step(1e-9, step)
    signal = signal + droop * np.clip(time - EDGE, 0.0, None)
    result = settle_error(time, signal, EDGE, 8e-9, 50e-9, drift_from=30e-9)
    assert result["drift"] == pytest.approx(droop, rel=1e-3)
    assert result["final_error"] == pytest.approx(STEP * np.exp(-8.0), rel=0.02)

    plain = settle_error(time, signal, EDGE, 8e-9, 50e-9)
    assert plain["final_error"] == pytest.approx(abs(42e-9 * droop + step * np.exp(-8.0)), rel=0.01)


def test_drift_window_must_lie_in_the_hold():
    time, signal = rc_step(1e-9)
    for start in (8e-9, 5e-9, 50e-9, 55e-9):
        with pytest.raises(ValueError, match="drift window"):
            settle_error(time, signal, EDGE, 8e-9, 50e-9, drift_from=start)
    with pytest.raises(ValueError, match="fewer than 8 points"):
        settle_error(time[::1000], signal[::1000], EDGE, 8e-9, 50e-9, drift_from=40e-9)


def test_bad_window_fails():
    time, signal = rc_step(1e-9)
    with pytest.raises(ValueError):
        settle_error(time, signal, EDGE, 8e-9, 8e-9)
    with pytest.raises(ValueError, match="outside the record"):
        settle_error(time, signal, EDGE, 8e-9, 70e-9)


def kicked(ratio):
    time = np.linspace(0.0, 2e-9, 401)
    node = 0.7 + 0.02 * np.sin(np.pi * time / 2e-9) ** 2
    return time, node, 0.3 + ratio * (node - 0.7)


@pytest.mark.parametrize("ratio", [0.1, 0.33, -0.2])
def test_coupling_ratio(ratio):
    time, node, hold = kicked(ratio)
    assert coupling_ratio(time, node, hold, 0.0, 2e-9) == pytest.approx(ratio, rel=1e-6)


def test_coupling_ratio_needs_a_kick():
    time, node, hold = kicked(0.3)
    with pytest.raises(ValueError, match="does not move"):
        coupling_ratio(time, np.full_like(node, 0.7), hold, 0.0, 2e-9)
    with pytest.raises(ValueError, match="fewer than 8"):
        coupling_ratio(time, node, hold, 1e-9, 1.01e-9)
    with pytest.raises(ValueError):
        coupling_ratio(time, node, hold[:-5], 0.0, 2e-9)


def test_window_minimum():
    time, signal = rc_step(1e-9, -STEP)
    assert window_minimum(time, signal, 0.0, EDGE) == pytest.approx(START)
    assert window_minimum(time, signal, EDGE, 20e-9) == pytest.approx(START - STEP * (1 - np.exp(-18.0)))
    with pytest.raises(ValueError, match="fewer than 8"):
        window_minimum(time, signal, EDGE, EDGE + 1e-11)
    with pytest.raises(ValueError, match="NaN"):
        window_minimum(time, np.where(time > EDGE, np.nan, signal), 0.0, 20e-9)
