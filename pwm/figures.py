import math

import numpy as np

from pwm.waves import WaveError

PERIOD = 39.0625e-9
LSB = PERIOD / 32
CODE_REF = 2064
CODE_HIGH = 3039
CODE_LOW = 1056


def print_figures(values):
    """Figures as `name = value` lines, the form every testbench prints."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def whole_cycles(cycle):
    """Cycles begun by a fractional cycle count, forgiving rounding in the edge times."""
    return math.ceil(cycle - 1e-6)


def line_delays(node0_rises, node32_rises):
    """Delay of each edge through the line, pairing the k-th edge at each end.

    No edge is lost or made inside the line, so the pairing holds even while the line is
    longer than one period.
    """
    count = min(len(node0_rises), len(node32_rises))
    if count == 0:
        raise WaveError("no edge passed through the line")
    start = np.asarray(node0_rises[:count])
    delay = np.asarray(node32_rises[:count]) - start
    if np.any(delay <= 0):
        raise WaveError("an edge left the line before it entered")
    return start, delay


def wake_figures(node0_rises, node32_rises, release, period=PERIOD, window_lsb=0.25,
                 settled_from=200):
    """Lock time, settled error, first delay and overshoot of a wake from power-down."""
    start, delay = line_delays(node0_rises, node32_rises)
    lsb = period / 32
    error = (delay - period) / lsb
    cycle = (start - release) / period
    if cycle[-1] < settled_from:
        raise WaveError(f"the run ends at cycle {cycle[-1]:.0f}, before cycle {settled_from}")
    outside = np.nonzero(np.abs(error) > window_lsb)[0]
    if len(outside) == 0:
        lock_cycles = whole_cycles(cycle[0])
    elif outside[-1] + 1 < len(error):
        lock_cycles = whole_cycles(cycle[outside[-1] + 1])
    else:
        lock_cycles = whole_cycles(cycle[-1]) + 1
    settled = cycle >= settled_from
    return {
        "lock_cycles": lock_cycles,
        "lock_error_lsb": float(np.max(np.abs(error[settled]))),
        "start_delay_ratio": float(delay[0] / period),
        "overshoot_lsb": float(max(0.0, np.max(error))),
    }


def pulse_widths(rises, falls):
    """Start and width of each whole pulse, a rise paired with the fall after it."""
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        pulses.append((float(rise), float(later[0] - rise)))
    return pulses


def width_error_lsb(widths, codes, lsb=LSB):
    """Worst |W - W_ref - (c - c_ref) LSB| in LSB, the first width and code being the reference."""
    if len(widths) != len(codes) or len(widths) < 2:
        raise WaveError(f"{len(widths)} widths for {len(codes)} codes")
    reference_width, reference_code = widths[0], codes[0]
    errors = [abs(width - reference_width - (code - reference_code) * lsb) / lsb
              for width, code in zip(widths[1:], codes[1:])]
    return float(max(errors))


def tap_profile(node_rises):
    """DNL of each of the 32 steps and INL of each of the 33 edges, in LSB.

    The LSB is the mean step, so the 32 steps add up to the measured line delay.
    """
    times = np.asarray(node_rises, dtype=float)
    if len(times) != 33:
        raise WaveError(f"{len(times)} node edges, expected 33")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise WaveError("node edges out of order")
    lsb = (times[-1] - times[0]) / 32
    return steps / lsb - 1, (times - times[0]) / lsb - np.arange(33)


def tap_linearity(node_rises):
    """Worst |DNL| and |INL| in LSB of the node edge times of one pass through the line."""
    dnl, inl = tap_profile(node_rises)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def edge_delay(starts, ends):
    """Median time from each start to the first end after it, where one follows."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    delays = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    if not delays:
        raise WaveError("no edge follows a start")
    return float(np.median(delays))


def mean_width(rises, falls):
    """Mean width of the whole pulses, a rise paired with the fall after it."""
    pulses = pulse_widths(np.asarray(rises, dtype=float), np.asarray(falls, dtype=float))
    if not pulses:
        raise WaveError("no whole pulse")
    return float(np.mean([width for _, width in pulses]))
