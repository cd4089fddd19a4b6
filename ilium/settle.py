# ==============================================================================
# settle.py   settling error at the sampling instant
# ==============================================================================

from __future__ import annotations

import numpy as np
from scipy.optimize import curve_fit

from .spectrum import held_samples, checked_waveform


def settle_error(time, signal, edge, delay, final_delay, reference=None, drift_from=None) -> dict:
    if not final_delay > delay:
        raise ValueError(f"final delay {final_delay:.6g} s must exceed the delay {delay:.6g} s")

    value, final_value = held_samples(time, signal, [edge + delay, edge + final_delay], 0.0)

    # The held node droops through the open switch when hot, so the final
    # value is taken from a line fitted late in the hold and carried back to
    # the sampling instant. The droop then stays out of the settling error.
    drift = 0.0
    if drift_from is not None:
        if not delay < drift_from < final_delay:
            raise ValueError(f"drift window start {drift_from:.6g} s must lie between the delay "
                             f"and the final delay")
        time, signal = checked_waveform(time, signal, "signal")
        window = _window(time, edge + drift_from, edge + final_delay)
        drift, offset = np.polyfit(time[window] - edge, signal[window], 1)
        final_value = drift * delay + offset

    final_error = abs(value - final_value)
    reference_error = None
    if reference is not None:
        if not np.isfinite(reference):
            raise ValueError("reference is NaN or inf")
        reference_error = abs(value - reference)

    return {
        "value":           float(value),
        "final_value":     float(final_value),
        "drift":           float(drift),
        "final_error":     float(final_error),
        "reference_error": None if reference_error is None else float(reference_error),
        "error":           float(max(final_error, reference_error or 0.0)),
    }


def _window(time, start, stop):
    if not stop > start:
        raise ValueError("stop must come after start")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 8:
        raise ValueError(f"fewer than 8 points between {start:.6g} s and {stop:.6g} s")
    return window


def _exponential(time, final, amplitude, tau):
    return final + amplitude * np.exp(-time / tau)


def time_constant(time, signal, start, stop) -> float:
    time, signal = checked_waveform(time, signal, "signal")
    window = _window(time, start, stop)

    # fit in units of the window to keep the three parameters of similar size
    span = stop - start
    t = (time[window] - start) / span
    v = signal[window]

    # start from the 1/e point of the step
    final = v[-1]
    amplitude = v[0] - final
    if amplitude == 0:
        raise ValueError("signal does not move in the window")
    crossing = np.nonzero(np.abs(v - final) <= abs(amplitude) / np.e)[0]
    guess = t[crossing[0]] if crossing.size and t[crossing[0]] > 0 else 0.2

    try:
        (final, amplitude, tau), _ = curve_fit(_exponential, t, v, p0=(final, amplitude, guess),
                                               maxfev=2000)
    except RuntimeError as error:
        raise ValueError(f"exponential fit did not converge: {error}") from None
    tau *= span
    if not (np.isfinite(tau) and tau > 0):
        raise ValueError(f"fit gives no settling time constant (tau = {tau:.6g} s)")
    return float(tau)


def window_minimum(time, signal, start, stop) -> float:
    time, signal = checked_waveform(time, signal, "signal")
    return float(signal[_window(time, start, stop)].min())


def coupling_ratio(time, node, hold_node, start, stop) -> float:
    """Move of a floating hold node per volt of a kick at another node,
    the least-squares slope of one against the other inside the window."""
    time, node = checked_waveform(time, node, "node")
    _, hold_node = checked_waveform(time, hold_node, "hold node")
    window = _window(time, start, stop)

    kick = node[window] - node[window][0]
    moved = hold_node[window] - hold_node[window][0]
    if np.ptp(kick) == 0:
        raise ValueError("node does not move in the window")
    return float(np.dot(kick, moved) / np.dot(kick, kick))
