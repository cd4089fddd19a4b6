# ==============================================================================
# spectrum.py   held samples and single-tone spectral figures
# ==============================================================================

from __future__ import annotations

import numpy as np


def checked_waveform(time, signal, label: str) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError(f"time and {label} must be 1-D arrays of one length")
    if len(time) < 2:
        raise ValueError(f"{label} record holds fewer than 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError(f"time or {label} holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, signal


def checked_spectrum(freq, values, label: str, kind=float) -> tuple[np.ndarray, np.ndarray]:
    """A rising, positive frequency axis and finite values of one length."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=kind)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 2:
        raise ValueError(f"freq and {label} must be 1-D arrays of one length, 2 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError(f"freq or {label} holds NaN or inf")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and rising")
    return freq, values


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def falling_edges(time, clock, level) -> np.ndarray:
    time, clock = checked_waveform(time, clock, "clock")
    before, after = clock[:-1], clock[1:]
    index = np.nonzero((before >= level) & (after < level))[0]
    fraction = (before[index] - level) / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def hold_edges(time, clock, level, start, count) -> np.ndarray:
    """The first count falling clock crossings after start."""
    edges = falling_edges(time, clock, level)
    edges = edges[edges > start][:count]
    if len(edges) < count:
        raise ValueError(f"{len(edges)} hold edges after {start * 1e9:g} ns, {count} needed")
    return edges


def held_samples(time, signal, edges, delay) -> np.ndarray:
    time, signal = checked_waveform(time, signal, "signal")
    instants = np.asarray(edges, dtype=float) + delay
    if instants.size == 0:
        raise ValueError("no edges to sample at")
    if not np.all(np.isfinite(instants)):
        raise ValueError("edges or delay hold NaN or inf")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        first = instants[outside][0]
        raise ValueError(f"sample time {first:.6g} s lies outside the record "
                         f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return np.interp(instants, time, signal)


# ------------------------------------------------------------------------------
# Tone figures
# ------------------------------------------------------------------------------

def fold(harmonic_bin: int, length: int) -> int:
    folded = harmonic_bin % length
    return length - folded if folded > length // 2 else folded


def tone_metrics(samples, signal_bin=None) -> dict:
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise ValueError(f"need at least 8 samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold NaN or inf")
    if np.ptp(samples) == 0:
        raise ValueError("samples are constant")
    length = len(samples)

    # One-sided power with DC dropped. The Nyquist bin of an even record
    # has no mirror image, so it is not doubled.
    spectrum = np.fft.rfft(samples)
    power = 2.0 * np.abs(spectrum) ** 2
    if length % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0

    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    signal_bin = int(signal_bin)
    if not 1 <= signal_bin < len(power):
        raise ValueError(f"signal bin {signal_bin} is outside 1 to {len(power) - 1}")
    signal_power = power[signal_bin]
    if signal_power == 0:
        raise ValueError(f"signal bin {signal_bin} holds no power")

    harmonic_bins = {order: fold(order * signal_bin, length) for order in (2, 3)}
    for order, folded in harmonic_bins.items():
        if folded in (0, signal_bin):
            raise ValueError(f"harmonic {order} of bin {signal_bin} folds onto bin {folded} "
                             f"of a {length}-point record")

    rest = power.copy()
    rest[signal_bin] = 0.0
    spur_bin = int(np.argmax(rest))

    def ratio_db(numerator, denominator):
        with np.errstate(divide="ignore"):
            return float(10.0 * np.log10(numerator / denominator))

    return {
        "sfdr_db":    ratio_db(signal_power, rest[spur_bin]),
        "sndr_db":    ratio_db(signal_power, rest.sum()),
        "signal_bin": signal_bin,
        "hd2_dbc":    ratio_db(power[harmonic_bins[2]], signal_power),
        "hd3_dbc":    ratio_db(power[harmonic_bins[3]], signal_power),
        "spur_bin":   spur_bin,
    }


def tone_amplitude(time, signal, freq) -> float:
    """Amplitude of one tone, least squares with an offset, a linear drift and
    the second and third harmonics, so that a record of any length serves."""
    time, signal = checked_waveform(time, signal, "signal")
    if not freq > 0 or time[-1] - time[0] < 1 / freq:
        raise ValueError("the record must span at least one period of the tone")
    phase = 2 * np.pi * freq * (time - time[0])
    columns = [np.ones_like(time), time - time[0]]
    for harmonic in (1, 2, 3):
        columns += [np.sin(harmonic * phase), np.cos(harmonic * phase)]
    weights, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    return float(np.hypot(weights[2], weights[3]))


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def static_distortion(inputs, outputs, amplitude, degree=5) -> dict:
    """Harmonics of a full-scale sine taken through a polynomial fit of held
    DC levels, and the largest departure of the levels from a straight line."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise ValueError("inputs and outputs must be 1-D arrays of one length")
    if len(inputs) < degree + 2:
        raise ValueError(f"{len(inputs)} levels cannot fit a degree-{degree} curve with a residual")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError("levels hold NaN or inf")
    if not amplitude > 0 or amplitude > np.abs(inputs).max() * (1 + 1e-9):
        raise ValueError(f"amplitude {amplitude} lies outside the measured levels")

    line = np.polyfit(inputs, outputs, 1)
    curve = np.polyfit(inputs, outputs, degree)

    # 4096 points hold 31 cycles, so harmonics stay on their own bins
    phase = 2 * np.pi * 31 * np.arange(4096) / 4096
    held = np.polyval(curve, amplitude * np.sin(phase))
    spectrum = np.abs(np.fft.rfft(held))
    harmonics = {order: 20 * np.log10(spectrum[31 * order] / spectrum[31]) for order in (2, 3, 5)}
    return {
        "gain":    float(line[0]),
        "inl_v":   float(np.abs(outputs - np.polyval(line, inputs)).max()),
        "hd2_dbc": float(harmonics[2]),
        "hd3_dbc": float(harmonics[3]),
        "hd5_dbc": float(harmonics[5]),
    }
