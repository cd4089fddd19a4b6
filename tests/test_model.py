# ==============================================================================
# test_model.py   model equations on cases with known answers
# ==============================================================================

import importlib.util
import json
import re
from pathlib import Path

import numpy as np
import pytest

from ilium import model

ROOT = Path(__file__).resolve().parent.parent


def parameters(**changes):
    levels = np.linspace(0.04, 0.44, 9)
    values = dict(
        temp_c=27.0, vdd=1.2, vcm=0.24, period=20e-9, track_time=9.7e-9, open_delay=0.09e-9,
        sample_delay=8e-9, source_resistance=100.0, c_hold=1.5e-12, c_track=1.5e-12,
        coupling=0.4, gain=1.0, output_resistance=20.0, tau=1e-9, buffer_noise_vrms=0.0,
        switch_levels=levels, switch_resistance=np.full(9, 20.0), pedestal=np.zeros(9),
        aperture=np.full(9, 0.09e-9), output_lag=np.zeros(9), transfer_in=np.array([0.0, 0.5]),
        transfer_out=np.array([0.5, 1.0]), step_levels=levels, hold_move=np.zeros((9, 9)),
        held_error=np.zeros((9, 9)))
    values.update(changes)
    return model.Parameters(**values)


def harmonic(record, order, cycles):
    spectrum = np.fft.rfft(record) / (len(record) / 2)
    return abs(spectrum[order * cycles])


# ------------------------------------------------------------------------------
# Switch and hold node
# ------------------------------------------------------------------------------

def test_track_step_leaves_first_order_error():
    p = parameters(source_resistance=80.0, switch_resistance=np.full(9, 20.0), c_track=2e-12)
    rc = 100.0 * 2e-12
    for elapsed in (0.5 * rc, rc, 3 * rc):
        tracked = model.track(p, lambda t: np.full_like(t, 0.3), np.array([0.0]),
                              np.array([elapsed]), initial=0.1)
        assert tracked[0] == pytest.approx(0.3 - 0.2 * np.exp(-elapsed / rc), rel=1e-6)


def test_resistance_curve_gives_known_third_harmonic():
    # R = R0 (1 + a x^2) about the common mode lags a sine by R C dv/dt, whose
    # third harmonic is R0 C w a A^3 / 4.
    vcm, amplitude, r0, a, c = 0.24, 0.2, 500.0, 10.0, 2e-12
    levels = np.linspace(0.0, 0.48, 97)
    p = parameters(source_resistance=0.0, switch_levels=levels,
                   switch_resistance=r0 * (1 + a * (levels - vcm) ** 2),
                   pedestal=np.zeros(97), aperture=np.zeros(97), output_lag=np.zeros(97), c_track=c)
    cycles, points, freq = 3, 64, 10e6
    instants = np.arange(points) / (points / cycles * freq) + 1e-6
    tracked = model.track(p, model.sine_source(vcm, amplitude, freq), instants - 50e-9, instants,
                          steps=2000)
    expected = r0 * c * 2 * np.pi * freq * a * amplitude ** 3 / 4
    assert harmonic(tracked, 3, cycles) == pytest.approx(expected, rel=0.05)


def test_pedestal_and_aperture_follow_their_curves():
    p = parameters(pedestal=np.linspace(-0.02, -0.03, 9), aperture=np.linspace(0.1e-9, 0.2e-9, 9))
    assert model.pedestal(p, 0.24) == pytest.approx(-0.025)
    assert model.aperture(p, 0.44) == pytest.approx(0.2e-9)


# ------------------------------------------------------------------------------
# Buffer
# ------------------------------------------------------------------------------

def test_coupling_move_sign_and_size():
    p = parameters(coupling=0.5)
    assert model.coupling_move(p, 1e-3) == pytest.approx(-1e-3)
    assert model.coupling_move(parameters(coupling=0.2), -4e-3) == pytest.approx(1e-3)


def test_step_table_takes_row_from_before_and_column_from_after():
    table = np.zeros((9, 9))
    table[0, 8] = 1.0
    p = parameters(held_error=table)
    assert model.step_table(p, "held_error", 0.04, 0.44) == pytest.approx(1.0)
    assert model.step_table(p, "held_error", 0.44, 0.04) == pytest.approx(0.0)
    assert model.step_table(p, "held_error", 0.065, 0.44) == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Held samples and noise
# ------------------------------------------------------------------------------

def test_linear_side_holds_the_input_at_the_hold_edge():
    p = parameters(switch_resistance=np.full(9, 1.0), source_resistance=0.0)
    source = model.sine_source(0.24, 0.2, 1e6)
    edges = np.array([1e-6, 1.1e-6])
    held = model.held_side(p, source, edges)
    assert held == pytest.approx(0.5 + source(edges + p.aperture[0]), abs=1e-5)


def test_cubic_held_error_gives_known_third_harmonic():
    # A held error of b x^3 on each side gives 2 b A^3 / 4 of third harmonic
    # in the differential record.
    levels = np.linspace(0.04, 0.44, 81)
    b = 0.05
    table = np.tile(b * (levels - 0.24) ** 3, (81, 1))
    p = parameters(step_levels=levels, hold_move=np.zeros((81, 81)), held_error=table,
                   switch_resistance=np.full(9, 1.0), source_resistance=0.0)
    result = model.spectrum(p, points=64, signal_bin=3, noise=False)
    expected_hd3 = 20 * np.log10((2 * b * 0.2 ** 3 / 4) / 0.4)
    assert result["hd3_dbc"] == pytest.approx(expected_hd3, abs=0.3)


def test_sampled_ktc_of_a_known_capacitor():
    p = parameters(temp_c=26.85, c_track=1e-12, c_hold=1e-12)
    assert model.sampled_noise_vrms(p) == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300 / 1e-12),
                                                       rel=1e-6)
    doubled = parameters(temp_c=26.85, c_track=1e-12, c_hold=1e-12, buffer_noise_vrms=100e-6)
    assert doubled.buffer_noise_vrms ** 2 == pytest.approx(
        model.sampled_noise_vrms(doubled) ** 2 - model.sampled_noise_vrms(p) ** 2)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(parameters(), path)
    assert model.load_parameters(path).c_hold == pytest.approx(1.5e-12)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no parameter file"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"temp_c": 27.0, "vdd": ')
    with pytest.raises(ValueError, match="not a parameter file"):
        model.load_parameters(path)


@pytest.mark.parametrize("change", [{"c_hold": None}, {"c_hold": float("nan")}, {"coupling": 1.2},
                                    {"held_error": [[0.0]]}, {"tau": -1e-9}])
def test_bad_parameter_fails(tmp_path, change):
    record = parameters().to_dict()
    record.update(change)
    if change.get("c_hold", 0.0) is None:
        del record["c_hold"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        model.load_parameters(path)


# ------------------------------------------------------------------------------
# Staircase and tone passes of the model bench
# ------------------------------------------------------------------------------

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_pair_walk_steps_through_every_ordered_pair_once():
    bench = model_bench()
    walk = bench.pair_walk(9)
    pairs = list(zip(walk[:-1], walk[1:]))
    assert len(pairs) == 81
    assert len(set(pairs)) == 81


@pytest.mark.parametrize("instant, lag", [(0.25e-9, 0.0), (0.18e-9, 5e-12)])
def test_tone_passes_give_back_a_known_sampling_instant_and_lag(instant, lag):
    """Readings of the switch deck's input made by the model itself, with a
    known sampling instant and output lag and an offset common to both passes
    of each level, give both back."""
    bench = model_bench()
    levels = bench.SWITCH_LEVELS
    p = parameters(vcm=bench.VCM, track_time=9.6e-9, open_delay=0.15e-9, switch_levels=levels,
                   switch_resistance=20.0 + 20.0 * (levels - bench.VCM) ** 2,
                   pedestal=-0.03 - 0.01 * levels, aperture=np.full(9, instant),
                   output_lag=np.full(9, lag), step_levels=levels,
                   hold_move=np.fromfunction(lambda i, j: 1e-4 * (i - j), (9, 9)),
                   held_error=np.fromfunction(lambda i, j: 2e-4 * (j - i), (9, 9)))
    points = bench.switch_points()
    times, values = np.array(points).T

    def source(time):
        return np.interp(time, times, values)

    tones = []
    for index, level in enumerate(levels):
        base = bench.LEVEL_START + bench.LEVEL_SPAN * index
        reading = {}
        for name, nominal in zip(("up", "down"), bench.TONE_EDGES):
            edge = base + nominal + 37e-12
            node = model.hold_node(p, source, [edge - p.period, edge])["node"][-1] + 1e-3 * level
            output = model.held_side(p, source, [edge - p.period, edge])[-1] + 1e-3 * level
            reading[name] = {"edge": edge, "node": node, "output": output, "edge_node": node,
                             "edge_output": output}
        tones.append(reading)
    provisional = parameters(**{**{name: getattr(p, name) for name in model.SCALARS + model.CURVES
                                   + model.TABLES}, "aperture": np.zeros(9), "output_lag": np.zeros(9)})
    aperture, output_lag, _ = bench.tone_figures({"tones": tones}, points, provisional)
    assert aperture == pytest.approx(np.full(9, instant), abs=0.05e-12)
    assert output_lag == pytest.approx(np.full(9, lag), abs=0.05e-12)


# ------------------------------------------------------------------------------
# Block benches against the core
# ------------------------------------------------------------------------------

CAPACITOR = r"^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)"


def capacitors(path):
    return [match.groups() for match in
            (re.match(CAPACITOR, line, re.IGNORECASE) for line in path.read_text().splitlines())
            if match]


@pytest.mark.parametrize("deck", ["switch.sp", "steps.sp", "hold.sp"])
def test_block_bench_side_has_the_core_capacitors(deck):
    """Each side of a block bench holds the core's hold units and the core's
    cross-coupled capacitor from the other side's switch gate."""
    core = capacitors(ROOT / "circuits" / "track_hold_core.spice")
    core_hold = sorted((w, l) for a, b, w, l in core if a == "HP" and b == "VSS")
    core_cross = sorted((w, l) for a, b, w, l in core if a == "SGN" and b == "HP")
    assert len(core_hold) == 6 and len(core_cross) == 1

    bench = capacitors(ROOT / "benches" / "model" / deck)
    hold = sorted((w, l) for a, b, w, l in bench if a == "hold_node" and b == "0")
    cross = sorted((w, l) for a, b, w, l in bench if a == "gate_other" and b == "hold_node")
    assert hold == core_hold
    assert cross == core_cross
