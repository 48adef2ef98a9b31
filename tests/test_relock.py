import numpy as np
import pytest

from pwm import figures, relock
from pwm.waves import WaveError
from pulse_trains import pulses

PERIOD = figures.PERIOD
LSB = figures.LSB
VDD = 1.62
STEP = 100e-12
EDGE = 200e-12



def waves(delays, restart=20e-9, gaps=1):
    """Gate, vctrl and line nodes of a clock that returns at restart with the given line delays."""
    time = np.arange(0, restart + (len(delays) + 4) * PERIOD, STEP)
    gate = np.ones_like(time) if gaps == 0 else np.clip((time - restart) / EDGE, 0, 1)
    if gaps == 2:
        gate = np.maximum(gate, np.clip((time - 2e-9) / EDGE, 0, 1) * np.clip((8e-9 - time) / EDGE, 0, 1))
    node0_rises = restart + (np.arange(len(delays)) + 0.25) * PERIOD
    return (time, gate, np.full_like(time, 0.8), pulses(time, node0_rises, VDD, EDGE, PERIOD / 2),
            pulses(time, node0_rises + np.asarray(delays), VDD, EDGE, PERIOD / 2))


def test_relock_of_a_known_settling():
    delays = np.full(200, PERIOD)
    delays[:30] = PERIOD * 1.5
    delays[30:40] = PERIOD + 0.5 * LSB
    delays[190] = PERIOD - 0.2 * LSB
    result = relock.relock_figures(*waves(delays), VDD)
    # node 0 of the first edge in the window rises a quarter period into cycle 40, the 41st begun
    assert result["relock_cycles"] == 41
    assert result["relock_error_lsb"] == pytest.approx(0.2, abs=0.01)
    assert result["longest_delay_ratio"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("order", [(0.1, -0.22), (-0.22, 0.1)])
def test_relock_takes_the_worst_settled_error_either_way_round(order):
    delays = np.full(200, PERIOD)
    delays[185] += order[0] * LSB
    delays[195] += order[1] * LSB
    result = relock.relock_figures(*waves(delays), VDD)
    assert result["relock_error_lsb"] == pytest.approx(0.22, abs=0.01)


def test_a_clock_that_never_stopped_fails():
    with pytest.raises(WaveError):
        relock.relock_figures(*waves(np.full(200, PERIOD), gaps=0), VDD)


def test_two_restarts_fail():
    with pytest.raises(WaveError):
        relock.relock_figures(*waves(np.full(200, PERIOD), gaps=2), VDD)
