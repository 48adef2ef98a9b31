import functools

import numpy as np
from scipy import linalg, signal

from pwm.figures import LSB, PERIOD

FRAME = 128 * PERIOD
CODES = 4096
FREQUENCY = 1e3             # test tone
AMPLITUDE = 0.5             # of full scale
BAND = (20.0, 20e3)
FILTER_ORDER = 5
SAMPLES_PER_FRAME = 8
NEWTON_STEPS = 6
GRID_TOLERANCE = 0.01       # of a frame, for rises off the frame grid
CYCLE_TOLERANCE = 1e-6      # of a signal period


class SndrError(ValueError):
    pass


def signal_frames(frequency=FREQUENCY):
    """Frames in one period of the test tone, which must be a whole number."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise SndrError(f"tone frequency {frequency} Hz is not a positive number")
    frames = 1 / (frequency * FRAME)
    if abs(frames - round(frames)) > CYCLE_TOLERANCE * frames or round(frames) < 1:
        raise SndrError(f"a {frequency:g} Hz period is {frames:.6g} frames, not a whole number")
    return round(frames)


# REFERENCE MODULATOR

def natural_widths(amplitude=AMPLITUDE, frequency=FREQUENCY, phase=0.0, frames=None):
    """Pulse widths in seconds of the trailing-edge, naturally sampled modulator.

    The pulse of frame n ends where the ramp (t - n FRAME) / FRAME meets the duty
    d(t) = 0.5 + 0.5 amplitude sin(2 pi frequency t + phase). One signal period by default.
    """
    if frames is None:
        frames = signal_frames(frequency)
    if not 0 <= amplitude <= 1:
        raise SndrError(f"amplitude {amplitude} is outside 0 to 1 of full scale")
    if frames < 1:
        raise SndrError("no frames asked for")
    omega = 2 * np.pi * frequency

    def duty(time):
        return 0.5 + 0.5 * amplitude * np.sin(omega * time + phase)

    def duty_slope(time):
        return 0.5 * amplitude * omega * np.cos(omega * time + phase)

    # Newton on w / FRAME = d(start + w)
    start = FRAME * np.arange(frames)
    width = FRAME * duty(start)
    for _ in range(NEWTON_STEPS):
        end = start + width
        width = width - (width / FRAME - duty(end)) / (1 / FRAME - duty_slope(end))

    residual = np.max(np.abs(width / FRAME - duty(start + width)))
    if not residual < 1e-12:
        raise SndrError(f"ramp crossing did not converge (residual {residual:.3g} of a frame)")
    return width


def reference_codes(amplitude=AMPLITUDE, frequency=FREQUENCY, phase=0.0, frames=None):
    """12-bit codes of the reference modulator, one a frame."""
    widths = natural_widths(amplitude, frequency, phase, frames)
    return np.clip(np.rint(widths / LSB), 0, CODES - 1).astype(int)


def ideal_edges(codes):
    """Rises at each frame start and falls exactly code LSB later."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) == 0:
        raise SndrError("no codes")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.rint(codes)):
        raise SndrError("a code is not an integer")
    if np.any((codes < 1) | (codes > CODES - 1)):
        raise SndrError(f"codes must lie in 1 to {CODES - 1} to make one pulse a frame")
    rises = FRAME * np.arange(len(codes))
    return rises, rises + codes * LSB


def checked_edges(rises, falls, frequency=FREQUENCY):
    """Edges as float arrays, after checking they make one pulse a frame over one signal period."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.ndim != 1 or falls.ndim != 1 or len(rises) == 0 or len(falls) == 0:
        raise SndrError("no pwm edges")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise SndrError("a pwm edge time is not a number")
    if len(falls) != len(rises):
        raise SndrError(f"{len(rises)} rises for {len(falls)} falls, so a pulse is not whole")
    if np.any(falls <= rises):
        first = int(np.nonzero(falls <= rises)[0][0])
        raise SndrError(f"fall {first} is not after its rise (rises and falls swapped?)")
    if np.any(rises[1:] <= falls[:-1]):
        raise SndrError("pwm edges are not increasing")

    # one pulse per frame over exactly one signal period
    frames = signal_frames(frequency)
    if len(rises) != frames:
        raise SndrError(f"{len(rises)} pulses, but a signal period is {frames} frames")
    offset = (rises - rises[0]) / FRAME - np.arange(frames)
    if np.max(np.abs(offset)) > GRID_TOLERANCE:
        worst = int(np.argmax(np.abs(offset)))
        raise SndrError(f"rise {worst} is {offset[worst]:+.3g} frames off the frame grid")
    if falls[-1] >= rises[0] + frames * FRAME:
        raise SndrError("the last pulse runs past the signal period")
    return rises, falls


# OUTPUT FILTER

@functools.cache
def butterworth():
    """State space (A, B, C) of the 20 kHz fifth-order Butterworth low-pass, D being zero.

    The companion form from tf2ss spans some 25 decades, so it is balanced before any
    matrix exponential is taken.
    """
    numerator, denominator = signal.butter(FILTER_ORDER, 2 * np.pi * BAND[1], analog=True)
    a, b, c, d = signal.tf2ss(numerator, denominator)
    if np.any(d != 0):
        raise SndrError("the output filter has a direct path")
    a, (scale, _) = linalg.matrix_balance(a, permute=False, separate=True)
    return a, b[:, 0] / scale, c[0] * scale


def filtered(rises, falls, frequency=FREQUENCY, samples_per_frame=SAMPLES_PER_FRAME):
    """Filter output in periodic steady state, sampled uniformly from the first rise.

    The pwm is 1 from each rise to its fall and 0 otherwise. Returns (times, output).
    """
    rises, falls = checked_edges(rises, falls, frequency)
    a, b, c = butterworth()
    order = len(b)
    frames = len(rises)
    count = samples_per_frame * frames
    step = frames * FRAME / count
    start = rises[0]
    times = start + step * np.arange(count)

    # x(t + h) = x_u + e^{Ah} (x - x_u), x_u = -A^-1 B u
    settled = -np.linalg.solve(a, b)
    transition = linalg.expm(a * step)

    # each edge kicks the state at the next sample by +-(I - e^{Ah}) x_1
    edges = np.concatenate([rises, falls])
    signs = np.concatenate([np.ones(frames), -np.ones(frames)])
    interval = np.clip(np.floor((edges - start) / step).astype(int), 0, count - 1)
    remaining = np.maximum(start + (interval + 1) * step - edges, 0.0)
    kicks = signs[:, None] * (settled - linalg.expm(a * remaining[:, None, None]) @ settled)

    # level held through each whole sample step
    changes = np.zeros(count + 1)
    np.add.at(changes, interval + 1, signs)
    level = np.cumsum(changes)[:count]
    drive = np.outer(level, settled - transition @ settled)
    np.add.at(drive, interval, kicks)

    def sweep(state):
        states = np.empty((count, order))
        for k in range(count):
            states[k] = state
            state = transition @ state + drive[k]
        return states, state

    # periodic steady state
    _, forced = sweep(np.zeros(order))
    cycle = np.linalg.matrix_power(transition, count)
    initial = np.linalg.solve(np.eye(order) - cycle, forced)
    states, _ = sweep(initial)
    return times, states @ c


# A-WEIGHTED SNDR

def a_weighting(frequency):
    """A-weighting in dB (IEC 61672)."""
    f2 = np.asarray(frequency, dtype=float) ** 2
    response = (12194.0**2 * f2**2
                / ((f2 + 20.6**2) * np.sqrt((f2 + 107.7**2) * (f2 + 737.9**2)) * (f2 + 12194.0**2)))
    return 20 * np.log10(response) + 2.00


def bins(samples, sample_rate, frequency=FREQUENCY):
    """Bin frequencies, complex peak amplitudes and the fundamental's bin of a coherent record."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) == 0:
        raise SndrError("no samples")
    if not np.all(np.isfinite(samples)):
        raise SndrError("a sample is not a number")
    if not (np.isfinite(sample_rate) and sample_rate > 0):
        raise SndrError(f"sample rate {sample_rate} is not a positive number")
    if not (np.isfinite(frequency) and frequency > 0):
        raise SndrError(f"tone frequency {frequency} is not a positive number")
    count = len(samples)
    cycles = frequency * count / sample_rate
    fundamental_bin = round(cycles)
    if abs(cycles - fundamental_bin) > CYCLE_TOLERANCE or fundamental_bin < 1:
        raise SndrError(f"the record holds {cycles:.6g} signal periods, not a whole number")
    if 2 * fundamental_bin >= count:
        raise SndrError("the tone is not below the Nyquist frequency")

    # one-sided peak amplitudes, so a cosine of amplitude A shows as A
    amplitudes = np.fft.rfft(samples) / count
    amplitudes[1:] *= 2
    if count % 2 == 0:
        amplitudes[-1] /= 2
    frequencies = np.fft.rfftfreq(count, 1 / sample_rate)
    return frequencies, amplitudes, fundamental_bin


def bin_power(amplitudes):
    """Mean-square power of each bin, the last being the Nyquist bin when it counts once."""
    power = np.abs(amplitudes) ** 2 / 2
    power[0] *= 2
    return power


def fundamental(samples, sample_rate, frequency=FREQUENCY):
    """Complex peak amplitude of the tone, as a cosine phasor."""
    _, amplitudes, fundamental_bin = bins(samples, sample_rate, frequency)
    return complex(amplitudes[fundamental_bin])


def spectrum(samples, sample_rate, frequency=FREQUENCY):
    """Unweighted spectrum above DC as (frequency, level in dB relative to the tone)."""
    frequencies, amplitudes, fundamental_bin = bins(samples, sample_rate, frequency)
    power = bin_power(amplitudes)
    if power[fundamental_bin] == 0:
        raise SndrError("the record holds no tone")
    relative = np.maximum(power[1:] / power[fundamental_bin], 1e-30)
    return frequencies[1:], 10 * np.log10(relative)


def sndr(samples, sample_rate, frequency=FREQUENCY, band=BAND):
    """A-weighted SNDR in dB, every in-band bin other than the tone's being noise or distortion."""
    if not band[0] <= frequency <= band[1]:
        raise SndrError(f"tone at {frequency:g} Hz is outside the {band[0]:g} to {band[1]:g} Hz band")
    frequencies, amplitudes, fundamental_bin = bins(samples, sample_rate, frequency)
    power = bin_power(amplitudes)

    in_band = (frequencies >= band[0]) & (frequencies <= band[1])
    weighted = np.zeros_like(power)
    weighted[in_band] = power[in_band] * 10 ** (a_weighting(frequencies[in_band]) / 10)
    tone = weighted[fundamental_bin]
    weighted[fundamental_bin] = 0
    noise = np.sum(weighted)
    if tone == 0:
        raise SndrError("the record holds no tone")
    if noise == 0:
        return np.inf
    return float(10 * np.log10(tone / noise))


# FROM EDGES OR CODES

def sndr_of_edges(rises, falls, frequency=FREQUENCY, samples_per_frame=SAMPLES_PER_FRAME):
    """A-weighted SNDR in dB of the filtered pwm, given its edges over one signal period."""
    _, output = filtered(rises, falls, frequency, samples_per_frame)
    return sndr(output, samples_per_frame / FRAME, frequency)


def sndr_of_codes(codes, frequency=FREQUENCY, samples_per_frame=SAMPLES_PER_FRAME):
    """A-weighted SNDR in dB of an ideal modulator fed the codes of one signal period."""
    return sndr_of_edges(*ideal_edges(codes), frequency, samples_per_frame)
