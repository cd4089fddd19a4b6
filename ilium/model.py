# ==============================================================================
# model.py   held-sample model of errors and noise
# ==============================================================================

from __future__ import annotations

import json
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from .noise import thermal_energy
from .spectrum import tone_metrics

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

SCALARS = ("temp_c", "vdd", "vcm", "period", "track_time", "open_delay", "sample_delay",
           "source_resistance", "c_hold", "c_track", "coupling", "gain", "output_resistance",
           "tau", "buffer_noise_vrms")
CURVES = ("switch_levels", "switch_resistance", "pedestal", "aperture", "output_lag", "transfer_in",
          "transfer_out", "step_levels")
TABLES = ("hold_move", "held_error")


@dataclass
class Parameters:
    """One corner's figures from the block benches, in SI units. The aperture
    is the instant after the falling CLK crossing at which the tracking RC
    stops following the input, as seen at the sampling instant: it holds the
    switch's turn-off, the move of the floating node that follows the
    buffer's lag behind a moving input, and the switch's memory of the sample
    before. output_lag is the buffer output's error at the sampling instant
    per unit of input slope at the hold edge. The step tables hold the hold
    node's move and the buffer's error against its settled output at the
    sampling instant, for a step from step_levels[i] (row) to step_levels[j]
    (column) at the start of the track phase."""
    temp_c:            float
    vdd:               float
    vcm:               float
    period:            float
    track_time:        float
    open_delay:        float
    sample_delay:      float
    source_resistance: float
    c_hold:            float
    c_track:           float
    coupling:          float
    gain:              float
    output_resistance: float
    tau:               float
    buffer_noise_vrms: float
    switch_levels:     np.ndarray
    switch_resistance: np.ndarray
    pedestal:          np.ndarray
    aperture:          np.ndarray
    output_lag:        np.ndarray
    transfer_in:       np.ndarray
    transfer_out:      np.ndarray
    step_levels:       np.ndarray
    hold_move:         np.ndarray
    held_error:        np.ndarray
    sources:           dict = field(default_factory=dict)

    def __post_init__(self):
        for name in SCALARS:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ValueError(f"parameter {name} is not a finite number")
            setattr(self, name, float(value))
        for name in ("period", "track_time", "sample_delay", "c_hold", "c_track", "tau",
                     "output_resistance"):
            if getattr(self, name) <= 0:
                raise ValueError(f"parameter {name} must be positive")
        if self.source_resistance < 0 or self.buffer_noise_vrms < 0:
            raise ValueError("source resistance and buffer noise must not be negative")
        if not 0 <= self.coupling < 1:
            raise ValueError(f"coupling {self.coupling} lies outside 0 to 1")
        if self.track_time >= self.period:
            raise ValueError("the track phase must be shorter than the period")

        for name in CURVES + TABLES:
            value = np.asarray(getattr(self, name), dtype=float)
            if not np.all(np.isfinite(value)):
                raise ValueError(f"parameter {name} holds NaN or inf")
            setattr(self, name, value)
        for axis, curves in (("switch_levels", ("switch_resistance", "pedestal", "aperture", "output_lag")),
                             ("transfer_in", ("transfer_out",))):
            levels = getattr(self, axis)
            if levels.ndim != 1 or len(levels) < 2 or np.any(np.diff(levels) <= 0):
                raise ValueError(f"parameter {axis} must rise through 2 points or more")
            for name in curves:
                if getattr(self, name).shape != levels.shape:
                    raise ValueError(f"parameter {name} does not match {axis}")
        if np.any(self.switch_resistance <= 0):
            raise ValueError("switch resistance must be positive")
        steps = self.step_levels
        if steps.ndim != 1 or len(steps) < 2 or np.any(np.diff(steps) <= 0):
            raise ValueError("parameter step_levels must rise through 2 points or more")
        for name in TABLES:
            if getattr(self, name).shape != (len(steps), len(steps)):
                raise ValueError(f"parameter {name} must be {len(steps)} by {len(steps)}")

    def to_dict(self) -> dict:
        record = {}
        for item in fields(self):
            value = getattr(self, item.name)
            record[item.name] = value.tolist() if isinstance(value, np.ndarray) else value
        return record


def save_parameters(parameters: Parameters, path) -> None:
    Path(path).write_text(json.dumps(parameters.to_dict(), indent=1) + "\n")


def load_parameters(path) -> Parameters:
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no parameter file") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(record, dict):
        raise ValueError(f"{path}: not a parameter file")
    names = {item.name for item in fields(Parameters)}
    missing = sorted(names - set(record) - {"sources"})
    unknown = sorted(set(record) - names)
    if missing or unknown:
        raise ValueError(f"{path}: missing {missing}, unknown {unknown}")
    try:
        return Parameters(**record)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Switch and hold node
# ------------------------------------------------------------------------------

def switch_resistance(parameters: Parameters, level):
    return np.interp(level, parameters.switch_levels, parameters.switch_resistance)


def pedestal(parameters: Parameters, level):
    return np.interp(level, parameters.switch_levels, parameters.pedestal)


def aperture(parameters: Parameters, level):
    return np.interp(level, parameters.switch_levels, parameters.aperture)


def output_lag(parameters: Parameters, level):
    return np.interp(level, parameters.switch_levels, parameters.output_lag)


def track(parameters: Parameters, source, start, stop, initial=None, steps=400):
    """Hold node at the end of each track phase. The node follows the input
    through the source and the switch, (Rs + Ron(h)) Ct dh/dt = vin(t) - h,
    integrated by fourth-order Runge-Kutta from initial, or else from the
    input's value at the start. Each phase lasts many time constants, so where
    it starts hardly matters. The step is kept under half the least RC."""
    p = parameters
    start = np.asarray(start, dtype=float)
    span = np.asarray(stop, dtype=float) - start
    least_rc = (p.source_resistance + p.switch_resistance.min()) * p.c_track
    steps = max(steps, int(np.ceil(np.max(span) / (0.5 * least_rc))))
    step = span / steps

    def slope(t, h):
        return (source(t) - h) / ((p.source_resistance + switch_resistance(p, h)) * p.c_track)

    t = start.copy()
    h = source(start) if initial is None else np.asarray(initial, dtype=float) + 0 * start
    for _ in range(steps):
        k1 = slope(t, h)
        k2 = slope(t + step / 2, h + step / 2 * k1)
        k3 = slope(t + step / 2, h + step / 2 * k2)
        k4 = slope(t + step, h + step * k3)
        h = h + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        t = t + step
    return h


# ------------------------------------------------------------------------------
# Buffer
# ------------------------------------------------------------------------------

def transfer(parameters: Parameters, level):
    """Settled output of the buffer against its input (static transfer)."""
    return np.interp(level, parameters.transfer_in, parameters.transfer_out)


def step_table(parameters: Parameters, table: str, before, after):
    """A step table at a step of the input from before to after, bilinear
    between the bench's levels and linear a little beyond them."""
    levels = parameters.step_levels
    values = getattr(parameters, table)

    row = np.clip(np.searchsorted(levels, before) - 1, 0, len(levels) - 2)
    column = np.clip(np.searchsorted(levels, after) - 1, 0, len(levels) - 2)
    u = (before - levels[row]) / (levels[row + 1] - levels[row])
    w = (after - levels[column]) / (levels[column + 1] - levels[column])
    return ((1 - u) * (1 - w) * values[row, column] + u * (1 - w) * values[row + 1, column]
            + (1 - u) * w * values[row, column + 1] + u * w * values[row + 1, column + 1])


def coupling_move(parameters: Parameters, edge_error):
    """Move of the floating hold node once node X, edge_error away from its
    settled value at the hold edge, has settled: X moves by -e/(1 - k) and
    the node by the share k of that."""
    k = parameters.coupling
    return -k / (1 - k) * edge_error


# ------------------------------------------------------------------------------
# Held samples
# ------------------------------------------------------------------------------

def hold_node(parameters: Parameters, source, edges) -> dict:
    """Hold node at the sampling instant after each hold edge (falling CLK
    crossing) for one side driven by source(t), with the node at the end of
    each track phase, the step at its start (before, after) and the instant
    at which it closed."""
    p = parameters
    edges = np.asarray(edges, dtype=float)
    started = edges + p.open_delay - p.track_time

    # Track phase, closed at an instant that moves with the input
    opened = edges + aperture(p, source(edges + p.open_delay))
    tracked = track(p, source, started, opened)

    # Pedestal at the hold edge, then the step's own move of the floating node
    before = np.concatenate(([source(started[0])], tracked[:-1]))
    after = source(started)
    node = tracked + pedestal(p, tracked) + step_table(p, "hold_move", before, after)
    return {"node": node, "tracked": tracked, "before": before, "after": after, "opened": opened}


def held_side(parameters: Parameters, source, edges) -> np.ndarray:
    """Buffer output sample_delay after each hold edge for one side driven by
    source(t): the hold node through the static transfer, and the buffer's
    error at the sampling instant from the step and from the slope of the
    input at the edge."""
    p = parameters
    hold = hold_node(p, source, edges)
    opened = hold["opened"]
    delta = 1e-12
    slope = (source(opened + delta) - source(opened - delta)) / (2 * delta)
    error = (step_table(p, "held_error", hold["before"], hold["after"])
             - slope * output_lag(p, hold["tracked"]))
    return transfer(p, hold["node"]) + error


def sine_source(vcm, amplitude, freq, sign=1.0):
    return lambda t: vcm + sign * amplitude * np.sin(2 * np.pi * freq * t)


def clock_edges(parameters: Parameters, count, first=200e-9, clock_fall=10.55e-9):
    """Falling CLK crossings of the track_hold bench after its start time."""
    start = int(np.ceil((first - clock_fall) / parameters.period))
    return clock_fall + parameters.period * (start + np.arange(count))


def sampled_noise_vrms(parameters: Parameters) -> float:
    """Differential rms of the sampled kT/C of both sides and the buffers'
    differential noise."""
    ktc = thermal_energy(parameters.temp_c) * parameters.c_track / parameters.c_hold ** 2
    return float(np.sqrt(2 * ktc + parameters.buffer_noise_vrms ** 2))


def spectrum(parameters: Parameters, points=64, signal_bin=31, amplitude_dbfs=0.0,
             full_scale=0.2, noise=True, seed=1) -> dict:
    """Held differential record of a coherent tone and its figures. Full scale
    is the single-side peak amplitude, 0.2 V for 0.8 Vpp differential."""
    if not 1 <= signal_bin < points // 2:
        raise ValueError(f"signal bin {signal_bin} lies outside 1 to {points // 2 - 1}")
    amplitude = full_scale * 10 ** (amplitude_dbfs / 20)
    freq = signal_bin / (points * parameters.period)
    edges = clock_edges(parameters, points)
    times = edges + parameters.sample_delay

    positive = held_side(parameters, sine_source(parameters.vcm, amplitude, freq, 1.0), edges)
    negative = held_side(parameters, sine_source(parameters.vcm, amplitude, freq, -1.0), edges)
    record = positive - negative
    if noise:
        generator = np.random.default_rng(seed)
        record = record + generator.normal(0.0, sampled_noise_vrms(parameters), len(record))

    metrics = tone_metrics(record, signal_bin=signal_bin)
    metrics.update(times=times, record=record, freq=freq)
    return metrics
