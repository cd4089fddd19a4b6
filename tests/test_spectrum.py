# ==============================================================================
# test_spectrum.py   tone figures and held samples on known signals
# ==============================================================================

import numpy as np
import pytest

from ilium.spectrum import falling_edges, held_samples, hold_edges, static_distortion, tone_amplitude, tone_metrics

LENGTH = 64


def held_sine(signal_bin, hd2_dbc, hd3_dbc, offset=0.0):
    phase = 2 * np.pi * signal_bin * np.arange(LENGTH) / LENGTH
    amplitude = 0.4
    return (offset
            + amplitude * np.sin(phase + 0.3)
            + amplitude * 10 ** (hd2_dbc / 20) * np.sin(2 * phase + 1.1)
            + amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 0.7))


def power_sum_dbc(*levels_dbc):
    return 10 * np.log10(sum(10 ** (level / 10) for level in levels_dbc))


# ------------------------------------------------------------------------------
# Tone figures
# ------------------------------------------------------------------------------

# Bin 31 of 64 puts the second harmonic (bin 62) at bin 2 and the third
# (bin 93) at bin 29, so both fold from above Nyquist.
@pytest.mark.parametrize("hd2, hd3, spur_bin", [(-70.0, -64.0, 29), (-64.0, -70.0, 2)])
def test_bin_31_harmonics(hd2, hd3, spur_bin):
    figures = tone_metrics(held_sine(31, hd2, hd3, offset=0.5))
    assert figures["signal_bin"] == 31
    assert figures["spur_bin"] == spur_bin
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(64.0, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(-power_sum_dbc(hd2, hd3), abs=0.1)


def test_third_harmonic_folds_to_bin_25():
    figures = tone_metrics(held_sine(13, -80.0, -60.0), signal_bin=13)
    assert figures["spur_bin"] == 25
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert figures["hd2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.1)


def test_spur_at_nyquist():
    # a tone at Nyquist samples as a (-1)^n and carries a^2, not a^2 / 2
    samples = held_sine(31, -90.0, -90.0)
    samples += 0.4 / np.sqrt(2) * 10 ** (-66 / 20) * (-1.0) ** np.arange(LENGTH)
    figures = tone_metrics(samples)
    assert figures["spur_bin"] == 32
    assert figures["sfdr_db"] == pytest.approx(66.0, abs=0.1)


@pytest.mark.parametrize("samples", [
    np.sin(np.arange(7)),
    np.where(np.arange(64) == 5, np.nan, np.sin(np.arange(64))),
    np.full(64, 0.6),
], ids=["7 samples", "NaN", "constant"])
def test_bad_record_fails(samples):
    with pytest.raises(ValueError):
        tone_metrics(samples)


# ------------------------------------------------------------------------------
# Sampling at the hold edge
# ------------------------------------------------------------------------------

def test_samples_follow_falling_edges():
    # 20 ns clock, high for the first 6 ns, 100 ps edges
    period, high, edge = 20e-9, 6e-9, 100e-12
    corners = []
    for cycle in range(4):
        start = cycle * period
        corners += [start, start + edge, start + high, start + high + edge]
    corners.append(4 * period)
    level = np.tile([0.0, 1.2, 1.2, 0.0], 4).tolist() + [0.0]

    time = np.linspace(0.0, 4 * period, 8001)
    clock = np.interp(time, corners, level)
    ramp = 1e7 * time

    edges = falling_edges(time, clock, 0.6)
    expected = np.arange(4) * period + high + edge / 2
    assert edges == pytest.approx(expected, abs=1e-13)

    samples = held_samples(time, ramp, edges, 8e-9)
    assert samples == pytest.approx(1e7 * (expected + 8e-9), abs=1e-9)


def test_sample_outside_record_fails():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError, match="outside the record"):
        held_samples(time, np.sin(time * 1e9), [5e-9], 6e-9)


def test_tone_amplitude_ignores_offset_and_drift():
    time = np.linspace(0, 300e-9, 3001)
    freq = 24.21875e6
    signal = 0.35 + 2e4 * time + 1e-3 * np.sin(2 * np.pi * freq * time + 0.7) + 0.2 * np.sin(2 * np.pi * 3 * freq * time)
    assert tone_amplitude(time, signal, freq) == pytest.approx(1e-3, rel=1e-3)
    assert tone_amplitude(time, 2 * signal, freq) == pytest.approx(2e-3, rel=1e-3)


def test_tone_amplitude_needs_a_whole_period():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        tone_amplitude(time, np.sin(time), 24.21875e6)


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

LEVELS = np.linspace(-0.4, 0.4, 9)


@pytest.mark.parametrize("cubic", [0.05, -0.05, 0.2])
def test_static_third_harmonic(cubic):
    result = static_distortion(LEVELS, 0.98 * LEVELS + cubic * LEVELS ** 3, 0.4)
    amplitude = 0.98 * 0.4 + 0.75 * cubic * 0.4 ** 3
    expected = 20 * np.log10(abs(cubic) * 0.4 ** 3 / 4 / abs(amplitude))
    assert result["hd3_dbc"] == pytest.approx(expected, abs=0.05)
    assert result["hd2_dbc"] < -200


def test_static_second_harmonic_and_line():
    outputs = 0.5 + 0.98 * LEVELS + 0.1 * LEVELS ** 2
    result = static_distortion(LEVELS, outputs, 0.4)
    assert result["hd2_dbc"] == pytest.approx(20 * np.log10(0.1 * 0.16 / 2 / (0.98 * 0.4)), abs=0.05)
    assert result["gain"] == pytest.approx(0.98, rel=1e-6)
    assert result["inl_v"] == pytest.approx(0.1 * (0.16 - np.mean(LEVELS ** 2)), rel=1e-6)


def test_static_bad_input_fails():
    with pytest.raises(ValueError, match="cannot fit"):
        static_distortion(LEVELS[:5], LEVELS[:5], 0.4)
    with pytest.raises(ValueError, match="outside"):
        static_distortion(LEVELS, LEVELS, 0.8)
    with pytest.raises(ValueError):
        static_distortion(LEVELS, np.append(LEVELS[:-1], np.nan), 0.4)


def test_hold_edges_takes_the_first_falls_after_the_start():
    time = np.linspace(0, 100e-9, 10001)
    clock = np.where((time % 20e-9) < 10e-9, 1.2, 0.0)
    edges = hold_edges(time, clock, 0.6, 25e-9, 3)
    assert edges == pytest.approx([30e-9, 50e-9, 70e-9], abs=0.02e-9)


def test_hold_edges_fails_when_too_few_follow_the_start():
    time = np.linspace(0, 100e-9, 10001)
    clock = np.where((time % 20e-9) < 10e-9, 1.2, 0.0)
    with pytest.raises(ValueError, match="2 hold edges"):
        hold_edges(time, clock, 0.6, 65e-9, 3)
