# ==============================================================================
# loop.py   loop gain, phase margin, dominant pole, node impedance
# ==============================================================================

from __future__ import annotations

import numpy as np

from .spectrum import checked_spectrum


def _paired(first, second, first_name, second_name):
    first = np.asarray(first, dtype=complex)
    second = np.asarray(second, dtype=complex)
    if first.shape != second.shape:
        raise ValueError(f"{first_name} and {second_name} must have one shape")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError(f"{first_name} or {second_name} holds NaN or inf")
    return first, second


def middlebrook(tv, ti):
    """Loop gain from Middlebrook's voltage and current injection at one point.

    Forward is the side of the injection point that feeds the loop (the load
    of the injected source), return is the side that the loop drives back.
    Both voltages are taken to ground, and both currents in the direction of
    signal flow, from the return side through the injection point into the
    forward side. Then tv = -v_return/v_forward and ti = -i_return/i_forward
    are both near T when the break is ideal, and
    1/(1 + T) = 1/(1 + tv) + 1/(1 + ti) gives T exactly, with T positive real
    at low frequency for negative feedback.
    """
    tv, ti = _paired(tv, ti, "tv", "ti")
    denominator = tv + ti + 2.0
    if np.any(denominator == 0):
        raise ValueError("tv + ti + 2 is zero, so the loop gain is unbounded")
    return (tv * ti - 1.0) / denominator


def phase_margin(freq, loop_gain) -> tuple[float, float]:
    freq, loop_gain = checked_spectrum(freq, loop_gain, "loop_gain", complex)

    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise ValueError(f"|T| starts below 1 ({magnitude[0]:.4g} at {freq[0]:.4g} Hz)")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # A loop gain of the wrong sign starts near 180 degrees (or +90 with an
    # integrator), and would give a margin near 360 or 0 degrees without notice.
    if not -135.0 <= phase[0] <= 45.0:
        raise ValueError(f"T starts at {phase[0]:.1f} degrees, not near positive real; "
                         "check the sign of the loop gain")

    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise ValueError(f"|T| never falls through 1 up to {freq[-1]:.4g} Hz")
    k = below[0]

    # interpolate in log frequency
    log_freq = np.log10(freq[k:k + 2])
    log_magnitude = np.log10(magnitude[k:k + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    unity_hz = 10.0 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180.0 + crossing_phase), float(unity_hz)


def dominant_pole(freq, loop_gain) -> tuple[float, float]:
    """DC gain in dB, taken as |T| at the lowest frequency, and the frequency
    at which |T| has fallen 3 dB below it."""
    freq, loop_gain = checked_spectrum(freq, loop_gain, "loop_gain", complex)

    magnitude = np.abs(loop_gain)
    if magnitude[0] == 0:
        raise ValueError(f"|T| is zero at {freq[0]:.4g} Hz")
    level = magnitude[0] / np.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise ValueError(f"|T| stays within 3 dB of its value at {freq[0]:.4g} Hz "
                         f"up to {freq[-1]:.4g} Hz")
    k = below[0]

    # interpolate in log frequency
    log_freq = np.log10(freq[k - 1:k + 1])
    log_magnitude = np.log10(magnitude[k - 1:k + 1])
    fraction = (log_magnitude[0] - np.log10(level)) / (log_magnitude[0] - log_magnitude[1])
    pole_hz = 10.0 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))

    # Within a decade of the first point, |T| there already sits on the
    # pole's slope and is no DC value.
    if pole_hz < 10.0 * freq[0]:
        raise ValueError(f"the 3 dB point {pole_hz:.4g} Hz lies within a decade of the "
                         f"sweep start {freq[0]:.4g} Hz; start the sweep lower")
    return float(20.0 * np.log10(magnitude[0])), float(pole_hz)


def node_impedance(freq, impedance, at_hz) -> tuple[float, float]:
    """Resistance of a node, the real part of its impedance at the lowest
    frequency, and its effective capacitance at at_hz, the imaginary part of
    its admittance over 2 pi f."""
    freq, impedance = checked_spectrum(freq, impedance, "impedance", complex)
    if np.any(impedance == 0):
        raise ValueError("impedance is zero at some frequency, so the admittance is unbounded")
    if not freq[0] <= at_hz <= freq[-1]:
        raise ValueError(f"{at_hz:.4g} Hz lies outside the sweep "
                         f"({freq[0]:.4g} Hz to {freq[-1]:.4g} Hz)")

    capacitance = (1.0 / impedance).imag / (2.0 * np.pi * freq)
    at_capacitance = np.interp(np.log10(at_hz), np.log10(freq), capacitance)
    return float(impedance[0].real), float(at_capacitance)


def open_loop_impedance(closed, loop_gain):
    """Impedance of a node with the loop opened, from its closed-loop value and
    the loop gain T taken with that node left open (Blackman's formula with
    zero loop gain when the node is shorted): Z_open = Z_closed (1 + T)."""
    closed, loop_gain = _paired(closed, loop_gain, "impedance", "loop gain")
    return closed * (1.0 + loop_gain)


def doublet(freq, transfer) -> tuple[float, float, float]:
    """Low-frequency gain of a pole-zero doublet, its high-frequency gain
    against that, and its centre, where |H| lies halfway in dB between the
    two (the geometric mean of the pole and the zero)."""
    freq, transfer = checked_spectrum(freq, transfer, "transfer", complex)
    magnitude = np.abs(transfer)
    low, high = magnitude[0], magnitude[-1]
    if not low > 0:
        raise ValueError("|H| is zero at the lowest frequency")
    ratio = high / low
    if not 0.0 < ratio < 0.99:
        raise ValueError(f"|H| ends at {ratio:.4g} of its low-frequency value, "
                         "so there is no doublet to measure")
    level = np.sqrt(low * high)
    k = np.nonzero(magnitude < level)[0][0]
    log_freq = np.log10(freq[k - 1:k + 1])
    log_magnitude = np.log10(magnitude[k - 1:k + 1])
    fraction = (log_magnitude[0] - np.log10(level)) / (log_magnitude[0] - log_magnitude[1])
    centre = 10.0 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    return float(low), float(ratio), float(centre)
