import numpy as np
import pytest

from pwm import figures
from pwm.waves import WaveError

PERIOD = figures.PERIOD
LSB = figures.LSB


def line_edges(delays, start=100e-9):
    node0 = start + PERIOD * np.arange(len(delays))
    return node0, node0 + np.asarray(delays)


def test_wake_figures_of_a_known_settling():
    # 0.6 T at the first edge, settling by 5 % of the error each cycle
    cycle = np.arange(260)
    delays = PERIOD * (1 - 0.4 * 0.95 ** cycle)
    node0, node32 = line_edges(delays)
    result = figures.wake_figures(node0, node32, release=100e-9 - 3 * PERIOD)
    error_lsb = 0.4 * 32 * 0.95 ** cycle
    settled = np.nonzero(error_lsb <= 0.25)[0][0]
    assert result["lock_cycles"] == settled + 3
    assert result["start_delay_ratio"] == pytest.approx(0.6)
    assert result["overshoot_lsb"] == 0.0
    assert result["lock_error_lsb"] == pytest.approx(error_lsb[197], rel=1e-6)


@pytest.mark.parametrize("late", [[0.2, -0.1], [-0.1, 0.2]])
def test_wake_takes_the_worst_error_either_way_round(late):
    delays = np.full(230, PERIOD)
    delays[210] += late[0] * LSB
    delays[220] += late[1] * LSB
    result = figures.wake_figures(*line_edges(delays), release=100e-9)
    assert result["lock_error_lsb"] == pytest.approx(0.2)
    assert result["overshoot_lsb"] == pytest.approx(0.2)


def test_overshoot_and_a_late_excursion_reset_the_lock_time():
    delays = np.full(230, PERIOD)
    delays[:20] = PERIOD * 0.7
    delays[30] = PERIOD + 1.0 * LSB
    result = figures.wake_figures(*line_edges(delays), release=100e-9)
    assert result["lock_cycles"] == 31
    assert result["overshoot_lsb"] == pytest.approx(1.0)


def test_a_line_that_never_settles_reports_past_the_run():
    delays = np.full(230, PERIOD + 0.5 * LSB)
    result = figures.wake_figures(*line_edges(delays), release=100e-9)
    assert result["lock_cycles"] == 230


def test_a_short_run_or_a_lost_edge_fails():
    with pytest.raises(WaveError):
        figures.wake_figures(*line_edges(np.full(100, PERIOD)), release=100e-9)
    node0, node32 = line_edges(np.full(230, PERIOD))
    with pytest.raises(WaveError):
        figures.wake_figures(node0, node32 - 2 * PERIOD, release=100e-9)


def test_pulse_widths_pair_each_rise_with_the_next_fall():
    rises = np.array([1.0, 10.0, 20.0])
    falls = np.array([0.5, 4.0, 13.0])
    assert figures.pulse_widths(rises, falls) == [(1.0, 3.0), (10.0, 3.0)]


@pytest.mark.parametrize("errors", [[0.3, -0.1], [-0.1, 0.3], [0.1, -0.3]])
def test_width_error_is_the_worst_of_high_and_low(errors):
    codes = [2064, 3039, 1056]
    reference = 2064 * LSB + 5e-9
    widths = [reference] + [reference + (code - 2064 + error) * LSB
                            for code, error in zip(codes[1:], errors)]
    assert figures.width_error_lsb(widths, codes) == pytest.approx(0.3)


def test_width_error_of_a_swapped_code_is_large():
    widths = [2064 * LSB, 3039 * LSB, 1056 * LSB]
    assert figures.width_error_lsb(widths, [2064, 1056, 3039]) == pytest.approx(1983)


def test_width_error_needs_a_code_for_each_width():
    with pytest.raises(WaveError):
        figures.width_error_lsb([1.0, 2.0], [2064, 3039, 1056])


def test_tap_linearity_of_one_long_step():
    steps = np.full(32, 1.0)
    steps[5] = 1.32
    steps[6] = 0.68
    times = np.concatenate(([0.0], np.cumsum(steps)))
    dnl, inl = figures.tap_linearity(times)
    assert dnl == pytest.approx(0.32)
    assert inl == pytest.approx(0.32)


def test_tap_linearity_needs_33_ordered_edges():
    with pytest.raises(WaveError):
        figures.tap_linearity(np.arange(32.0))
    times = np.arange(33.0)
    times[[4, 5]] = times[[5, 4]]
    with pytest.raises(WaveError):
        figures.tap_linearity(times)


def test_edge_delay_pairs_each_start_with_the_next_end():
    starts = np.array([0.0, 10.0, 20.0])
    ends = np.array([-1.0, 0.3, 10.5, 20.3])
    assert figures.edge_delay(starts, ends) == pytest.approx(0.3)
    assert figures.edge_delay(ends[1:], starts) == pytest.approx((9.7 + 9.5) / 2)


def test_edge_delay_with_nothing_after_fails():
    with pytest.raises(WaveError):
        figures.edge_delay([5.0], [1.0, 2.0])


@pytest.mark.parametrize("order", [[0.2, 0.6], [0.6, 0.2]])
def test_mean_width_of_unequal_pulses_in_either_order(order):
    rises = np.array([1.0, 2.0])
    falls = rises + np.array(order)
    assert figures.mean_width(rises, falls) == pytest.approx(0.4)


def test_mean_width_needs_a_whole_pulse():
    with pytest.raises(WaveError):
        figures.mean_width([3.0], [1.0])
