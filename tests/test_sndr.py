import time

import numpy as np
import pytest
from scipy import signal

from pwm import sndr
from pwm.figures import LSB
from pwm.sndr import FRAME, SndrError

SAMPLE_RATE = sndr.SAMPLES_PER_FRAME / FRAME
FRAMES = 200


def butterworth_response(frequency):
    numerator, denominator = signal.butter(5, 2 * np.pi * 20e3, analog=True)
    _, response = signal.freqs(numerator, denominator, 2 * np.pi * np.atleast_1d(frequency))
    return response


def a_weighting(frequency):
    f2 = np.asarray(frequency, dtype=float) ** 2
    response = 12194**2 * f2**2 / ((f2 + 20.6**2) * np.sqrt((f2 + 107.7**2) * (f2 + 737.9**2))
                                   * (f2 + 12194**2))
    return 20 * np.log10(response) + 2.0


def series_sndr(rises, falls):
    """A-weighted SNDR from the Fourier series of the pulse train, bypassing the time-domain filter."""
    harmonic = 1e3 * np.arange(1, 21)
    omega = 2 * np.pi * harmonic
    coefficient = 2 / 1e-3 * np.sum(np.exp(-1j * np.outer(omega, rises))
                                    - np.exp(-1j * np.outer(omega, falls)), axis=1) / (1j * omega)
    power = np.abs(coefficient * butterworth_response(harmonic)) ** 2 * 10 ** (a_weighting(harmonic) / 10)
    return 10 * np.log10(power[0] / np.sum(power[1:]))


def tone_record(extra_frequency, extra_level_db=-60.0, seconds=0.1, rate=100e3):
    time = np.arange(round(seconds * rate)) / rate
    extra = 0.25 * 10 ** (extra_level_db / 20)
    return (0.5 + 0.25 * np.sin(2 * np.pi * 1e3 * time)
            + extra * np.sin(2 * np.pi * extra_frequency * time + 0.4)), rate


# IDEAL MODULATOR

@pytest.mark.parametrize("phase", [0.0, 0.3, 1.0, 2.0])
def test_ideal_modulator_at_half_scale(phase):
    codes = sndr.reference_codes(phase=phase)
    assert len(codes) == FRAMES
    assert codes.min() == 1024 and codes.max() == 3072
    measured = sndr.sndr_of_codes(codes)
    assert 75.0 < measured < 80.0
    assert measured == pytest.approx(series_sndr(*sndr.ideal_edges(codes)), abs=1e-4)


def test_ideal_modulator_at_phase_zero():
    assert sndr.sndr_of_codes(sndr.reference_codes()) == pytest.approx(75.974, abs=0.005)


def test_codes_follow_the_ramp_crossing():
    widths = sndr.natural_widths(phase=0.7)
    start = FRAME * np.arange(FRAMES)
    duty = 0.5 + 0.25 * np.sin(2 * np.pi * 1e3 * (start + widths) + 0.7)
    assert widths / FRAME == pytest.approx(duty, abs=1e-13)
    assert np.array_equal(sndr.reference_codes(phase=0.7), np.rint(widths / LSB).astype(int))


# OUTPUT FILTER

def test_half_duty_gives_half_with_the_carrier_ripple():
    rises = FRAME * np.arange(FRAMES)
    times, output = sndr.filtered(rises, rises + FRAME / 2)
    assert len(output) == 8 * FRAMES
    assert times[1] - times[0] == pytest.approx(FRAME / 8, rel=1e-12)
    assert np.mean(output) == pytest.approx(0.5, abs=1e-12)

    # square wave 0.5 + sum over odd k of 2/(pi k) sin(k w t)
    harmonic = np.arange(1, 2000, 2)
    response = butterworth_response(harmonic / FRAME)
    phase = 2 * np.pi / FRAME * np.outer(times, harmonic) + np.angle(response)
    expected = 0.5 + np.sin(phase) @ (2 / (np.pi * harmonic) * np.abs(response))
    assert output == pytest.approx(expected, abs=1e-10)
    assert np.max(np.abs(output - 0.5)) < 1e-5


@pytest.mark.parametrize("amplitude", [0.5, 0.9])
def test_natural_sine_passes_at_its_amplitude(amplitude):
    rises = FRAME * np.arange(FRAMES)
    _, output = sndr.filtered(rises, rises + sndr.natural_widths(amplitude))
    level = abs(sndr.fundamental(output, SAMPLE_RATE))
    expected = 0.5 * amplitude * abs(butterworth_response(1e3)[0])
    assert level == pytest.approx(expected, rel=1e-6)
    assert sndr.sndr(output, SAMPLE_RATE) > 150


def test_half_scale_codes_swing_a_quarter():
    _, output = sndr.filtered(*sndr.ideal_edges(sndr.reference_codes()))
    assert abs(sndr.fundamental(output, SAMPLE_RATE)) == pytest.approx(0.25, abs=1e-3)
    assert np.mean(output) == pytest.approx(0.5, abs=1e-3)


def test_opposite_phase_flips_the_fundamental():
    levels = []
    for phase in (0.0, np.pi):
        _, output = sndr.filtered(*sndr.ideal_edges(sndr.reference_codes(phase=phase)))
        levels.append(sndr.fundamental(output, SAMPLE_RATE))
    assert abs(levels[1]) == pytest.approx(abs(levels[0]), rel=1e-4)
    assert abs(np.angle(levels[1] / levels[0])) == pytest.approx(np.pi, abs=1e-3)


def test_a_common_delay_of_the_edges_changes_nothing():
    rises, falls = sndr.ideal_edges(sndr.reference_codes(phase=1.0))
    delay = 3.7e-9
    times, _ = sndr.filtered(rises + delay, falls + delay)
    assert times[0] == rises[0] + delay
    assert sndr.sndr_of_edges(rises + delay, falls + delay) == pytest.approx(
        sndr.sndr_of_edges(rises, falls), abs=1e-9)


def test_one_period_runs_fast():
    # loose bound, since a time grid or an ODE solver would take far longer
    begin = time.perf_counter()
    sndr.sndr_of_codes(sndr.reference_codes())
    assert time.perf_counter() - begin < 1.0


# A-WEIGHTED SNDR

@pytest.mark.parametrize("frequency, weight", [
    (100.0, -19.1), (1000.0, 0.0), (1000 * 10**0.5, 1.2), (10000.0, -2.5), (1000 * 10**1.3, -9.3)])
def test_a_weighting_matches_the_standard_table(frequency, weight):
    assert sndr.a_weighting(frequency) == pytest.approx(weight, abs=0.06)


def test_an_in_band_tone_counts_with_its_weight():
    samples, rate = tone_record(3e3)
    expected = 60.0 - (a_weighting(3e3) - a_weighting(1e3))
    assert sndr.sndr(samples, rate) == pytest.approx(expected, abs=0.05)
    assert sndr.sndr(samples, rate) == pytest.approx(58.77, abs=0.05)


def test_an_in_band_tone_shows_unweighted_in_the_spectrum():
    samples, rate = tone_record(3e3)
    frequency, level = sndr.spectrum(samples, rate)
    assert level[np.argmin(np.abs(frequency - 1e3))] == pytest.approx(0.0, abs=1e-9)
    assert level[np.argmin(np.abs(frequency - 3e3))] == pytest.approx(-60.0, abs=1e-6)
    assert frequency[0] > 0


@pytest.mark.parametrize("outside", [30e3, 10.0])
def test_a_tone_outside_the_band_does_not_count(outside):
    samples, rate = tone_record(outside, extra_level_db=-20.0)
    assert sndr.sndr(samples, rate) > 200


def test_an_edge_of_band_tone_counts():
    samples, rate = tone_record(20.0)
    assert sndr.sndr(samples, rate) == pytest.approx(60.0 - a_weighting(20.0), abs=0.05)


# GARBLED INPUT

def period_edges():
    return sndr.ideal_edges(sndr.reference_codes())


def test_swapped_edges_fail():
    rises, falls = period_edges()
    with pytest.raises(SndrError, match="swapped"):
        sndr.sndr_of_edges(falls, rises)


def test_a_nan_edge_fails():
    rises, falls = period_edges()
    falls = falls.copy()
    falls[17] = np.nan
    with pytest.raises(SndrError):
        sndr.sndr_of_edges(rises, falls)


def test_decreasing_edges_fail():
    rises, falls = period_edges()
    rises, falls = rises.copy(), falls.copy()
    rises[50], rises[51] = rises[51], rises[50]
    falls[50], falls[51] = falls[51], falls[50]
    with pytest.raises(SndrError):
        sndr.sndr_of_edges(rises, falls)
    with pytest.raises(SndrError):
        sndr.sndr_of_edges(rises[::-1], falls[::-1])


@pytest.mark.parametrize("keep", [slice(0, -1), slice(1, None)])
def test_a_record_one_frame_short_fails(keep):
    rises, falls = period_edges()
    with pytest.raises(SndrError):
        sndr.sndr_of_edges(rises[keep], falls[keep])


def test_a_record_one_frame_long_fails():
    codes = sndr.reference_codes(frames=FRAMES + 1)
    with pytest.raises(SndrError):
        sndr.sndr_of_codes(codes)


def test_a_missing_frame_or_a_stray_rise_fails():
    rises, falls = period_edges()
    with pytest.raises(SndrError):
        sndr.sndr_of_edges(np.delete(rises, 90), np.delete(falls, 90))
    with pytest.raises(SndrError):
        sndr.sndr_of_edges(rises, falls[:-1])
    late = rises.copy()
    late[120] += 0.1 * FRAME
    with pytest.raises(SndrError):
        sndr.sndr_of_edges(late, falls)


def test_a_pulse_past_the_period_fails():
    rises, falls = period_edges()
    falls = falls.copy()
    falls[-1] = rises[-1] + FRAME
    with pytest.raises(SndrError):
        sndr.sndr_of_edges(rises, falls)


def test_empty_input_fails():
    with pytest.raises(SndrError):
        sndr.sndr_of_edges([], [])
    with pytest.raises(SndrError):
        sndr.sndr_of_codes([])
    with pytest.raises(SndrError):
        sndr.sndr([], SAMPLE_RATE)


def test_garbled_codes_fail():
    codes = sndr.reference_codes()
    for bad in (0, 4096, 2048.5, np.nan):
        garbled = codes.astype(float)
        garbled[3] = bad
        with pytest.raises(SndrError):
            sndr.ideal_edges(garbled)


def test_a_record_of_broken_periods_fails():
    samples, rate = tone_record(3e3)
    with pytest.raises(SndrError):
        sndr.sndr(samples[:-37], rate)
    with pytest.raises(SndrError):
        sndr.sndr(samples, rate, frequency=1.3e3 + 1e-3)
    with pytest.raises(SndrError):
        sndr.reference_codes(frequency=3e3)


def test_nan_samples_or_a_tone_outside_the_band_fail():
    samples, rate = tone_record(3e3)
    garbled = samples.copy()
    garbled[5] = np.nan
    with pytest.raises(SndrError):
        sndr.sndr(garbled, rate)
    with pytest.raises(SndrError):
        sndr.sndr(samples, rate, frequency=25e3)
    with pytest.raises(SndrError):
        sndr.sndr(np.full(len(samples), 0.5), rate)
