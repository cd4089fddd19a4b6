# ==============================================================================
# test_loop.py   loop figures and node impedance on known circuits
# ==============================================================================

import numpy as np
import pytest

from ilium.loop import dominant_pole, doublet, middlebrook, node_impedance, open_loop_impedance, phase_margin

FREQ = np.logspace(5, 10, 51)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

GB, POLE_1, POLE_2 = 80e6, 240e6, 400e6


def integrator_two_poles(freq):
    return GB / (1j * freq) / ((1 + 1j * freq / POLE_1) * (1 + 1j * freq / POLE_2))


def test_phase_margin_against_analytic():
    # |T| = 1 is a cubic in x = f^2: x (1 + x/p1^2)(1 + x/p2^2) = GB^2
    coefficients = [1 / (POLE_1 * POLE_2) ** 2, 1 / POLE_1 ** 2 + 1 / POLE_2 ** 2, 1, -GB ** 2]
    roots = np.roots(coefficients)
    unity = np.sqrt(roots[(abs(roots.imag) < 1e-6 * abs(roots)) & (roots.real > 0)].real[0])
    margin = 90 - np.degrees(np.arctan(unity / POLE_1) + np.arctan(unity / POLE_2))

    pm_deg, unity_hz = phase_margin(FREQ, integrator_two_poles(FREQ))
    assert pm_deg == pytest.approx(margin, abs=0.5)
    assert unity_hz == pytest.approx(unity, rel=0.005)
    assert 60 < margin < 63


@pytest.mark.parametrize("freq, loop_gain, message", [
    (FREQ, -integrator_two_poles(FREQ),               "sign"),
    (FREQ, 1e-3 * integrator_two_poles(FREQ),         "starts below 1"),
    (FREQ[:25], integrator_two_poles(FREQ[:25]),      "never falls"),
], ids=["positive feedback", "starts below 1", "no crossing"])
def test_bad_loop_fails(freq, loop_gain, message):
    with pytest.raises(ValueError, match=message):
        phase_margin(freq, loop_gain)


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------
# A transconductor drives the return node r (R1, C1). The break sits between r
# and the forward node f, which is loaded by RL and feeds the controlling node
# g through R2 and C2. Both sides of the break have finite impedance, so
# neither injection alone gives the loop gain.

GM, R1, C1, RL, R2, C2 = 5e-3, 20e3, 0.5e-12, 50e3, 2e3, 1e-12


def injection(freq, source_volts, injected_amps):
    """Nodal solve with a voltage source from r to f and a current into r."""
    s = 2j * np.pi * freq
    y1, yl, y2, yc = 1 / R1 + s * C1, 1 / RL, 1 / R2, s * C2
    # unknowns v_r, v_f, v_g and the source current from r to f
    matrix = np.array([
        [y1,   0,        GM,       1],
        [0,    yl + y2,  -y2,     -1],
        [0,    -y2,      y2 + yc,  0],
        [-1,   1,        0,        0],
    ], dtype=complex)
    return np.linalg.solve(matrix, [injected_amps, 0, 0, source_volts])


def true_loop_gain(freq):
    s = 2j * np.pi * freq
    joined = 1 / R1 + s * C1 + 1 / RL + 1 / (R2 + 1 / (s * C2))
    return GM / joined / (1 + s * R2 * C2)


def test_middlebrook_on_loaded_loop():
    for freq in (1e6, 3e7, 1e8, 1e9):
        v_return, v_forward, _, _ = injection(freq, 1.0, 0.0)
        tv = -v_return / v_forward

        _, _, _, i_forward = injection(freq, 0.0, 1.0)
        i_return = i_forward - 1.0
        ti = -i_return / i_forward

        expected = true_loop_gain(freq)
        assert middlebrook(tv, ti) == pytest.approx(expected, rel=1e-9)
        if freq == 1e6:
            assert expected.real > 50
            assert abs(tv - expected) > 0.1 * abs(expected)
            assert abs(ti - expected) > 0.1 * abs(expected)


# ------------------------------------------------------------------------------
# DC gain and dominant pole
# ------------------------------------------------------------------------------

DC_GAIN, POLE = 140.0, 600e3
SWEEP = np.logspace(3, 10, 281)


def one_pole(freq):
    return DC_GAIN / (1 + 1j * freq / POLE)


def test_dominant_pole_of_one_pole_loop():
    gain_db, pole_hz = dominant_pole(SWEEP, one_pole(SWEEP))
    assert gain_db == pytest.approx(20 * np.log10(DC_GAIN), rel=0.01)
    assert pole_hz == pytest.approx(POLE, rel=0.02)


def test_dominant_pole_ignores_later_poles():
    loop_gain = one_pole(SWEEP) / (1 + 1j * SWEEP / 300e6)
    _, pole_hz = dominant_pole(SWEEP, loop_gain)
    assert pole_hz == pytest.approx(POLE, rel=0.02)


@pytest.mark.parametrize("freq, loop_gain, message", [
    (SWEEP,       np.full(SWEEP.shape, 100.0 + 0j),                 "stays within 3 dB"),
    (SWEEP[80:],  one_pole(SWEEP[80:]),                             "start the sweep lower"),
    (SWEEP,       np.where(SWEEP > 1e6, np.nan, one_pole(SWEEP)),   "NaN"),
    (SWEEP,       one_pole(SWEEP)[:-1],                             "one length"),
    (SWEEP[::-1], one_pole(SWEEP[::-1]),                            "rising"),
], ids=["flat", "starts on the slope", "NaN", "short", "falling axis"])
def test_dominant_pole_bad_input_fails(freq, loop_gain, message):
    with pytest.raises(ValueError, match=message):
        dominant_pole(freq, loop_gain)


# ------------------------------------------------------------------------------
# Node impedance
# ------------------------------------------------------------------------------

R_NODE, C_NODE = 250.0, 2.5e-12


def parallel_rc(freq):
    return R_NODE / (1 + 2j * np.pi * freq * R_NODE * C_NODE)


def test_node_impedance_of_parallel_rc():
    resistance, capacitance = node_impedance(SWEEP, parallel_rc(SWEEP), 30e6)
    assert resistance == pytest.approx(R_NODE, rel=1e-3)
    assert capacitance == pytest.approx(C_NODE, rel=1e-3)


@pytest.mark.parametrize("freq, impedance, at_hz, message", [
    (SWEEP,     parallel_rc(SWEEP),                                 30e10, "outside the sweep"),
    (SWEEP,     np.where(SWEEP > 1e8, 0, parallel_rc(SWEEP)),       30e6,  "zero"),
    (SWEEP,     np.where(SWEEP > 1e8, np.inf, parallel_rc(SWEEP)),  30e6,  "NaN or inf"),
    (SWEEP[:1], parallel_rc(SWEEP[:1]),                             1e3,   "2 points"),
], ids=["beyond the sweep", "short circuit", "inf", "one point"])
def test_node_impedance_bad_input_fails(freq, impedance, at_hz, message):
    with pytest.raises(ValueError, match=message):
        node_impedance(freq, impedance, at_hz)


# ------------------------------------------------------------------------------
# Open-loop impedance and the shifter's doublet
# ------------------------------------------------------------------------------

def test_open_loop_impedance_undoes_the_loop():
    freq = np.logspace(3, 9, 200)
    s = 2j * np.pi * freq
    opened = 20e3 / (1 + s * 20e3 * 3e-12)
    loop_gain = 80.0 / (1 + s / (2 * np.pi * 1e6))
    closed = opened / (1 + loop_gain)
    resistance, capacitance = node_impedance(freq, open_loop_impedance(closed, loop_gain), 30e6)
    assert resistance == pytest.approx(20e3, rel=1e-3)
    assert capacitance == pytest.approx(3e-12, rel=1e-3)


def test_open_loop_impedance_refuses_bad_input():
    with pytest.raises(ValueError):
        open_loop_impedance(np.ones(4), np.ones(5))
    with pytest.raises(ValueError):
        open_loop_impedance(np.array([1.0, np.nan]), np.ones(2))


@pytest.mark.parametrize("bypass, gate", [(3e-12, 0.7e-12), (1e-12, 2e-12)])
def test_doublet_gives_ratio_and_centre(bypass, gate):
    freq = np.logspace(3, 10, 400)
    s = 2j * np.pi * freq
    resistance = 3.5e3
    transfer = (1 + s * resistance * bypass) / (1 + s * resistance * (bypass + gate))
    zero = 1 / (2 * np.pi * resistance * bypass)
    pole = 1 / (2 * np.pi * resistance * (bypass + gate))
    gain, ratio, centre = doublet(freq, 0.8 * transfer)
    assert gain == pytest.approx(0.8, rel=1e-3)
    assert ratio == pytest.approx(bypass / (bypass + gate), rel=1e-3)
    assert centre == pytest.approx(np.sqrt(pole * zero), rel=0.02)


def test_doublet_refuses_a_flat_or_garbled_transfer():
    freq = np.logspace(3, 10, 50)
    with pytest.raises(ValueError):
        doublet(freq, np.ones(50, dtype=complex))
    with pytest.raises(ValueError):
        doublet(freq, np.zeros(50, dtype=complex))
    with pytest.raises(ValueError):
        doublet(freq[:10], np.ones(50, dtype=complex))
