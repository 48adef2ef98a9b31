import numpy as np
import pytest

from pwm import convergence, figures
from pwm.waves import WaveError
from pulse_trains import pulses

PERIOD = figures.PERIOD
LSB = figures.LSB
VDD = 1.8
RELEASE = 50e-9
STEP = 50e-12
EDGE = 200e-12



def write_loop(path, delays):
    """A loop.txt as the loop testbench writes it: node 0 rises a quarter period into each cycle."""
    cycles = len(delays)
    time = np.arange(0, RELEASE + (cycles + 3) * PERIOD, STEP)
    hold = VDD * np.clip((RELEASE - time) / EDGE, 0, 1)
    node0_rises = RELEASE + (np.arange(cycles) + 0.25) * PERIOD
    node0 = pulses(time, node0_rises, VDD, EDGE, PERIOD / 2)
    node32 = pulses(time, node0_rises + np.asarray(delays), VDD, EDGE, PERIOD / 2)
    names = "time v(hold) v(xline.n0) v(xline.n32)"
    np.savetxt(path, np.column_stack([time, hold, node0, node32]), header=names, comments="")
    return path


def test_known_offset_and_one_outlier(tmp_path):
    reference = np.full(110, PERIOD - 0.2 * LSB)
    candidate = reference + 0.05 * LSB
    candidate[105] += 0.3 * LSB
    result = convergence.agreement(
        convergence.settled_delays(write_loop(tmp_path / "reference.txt", reference), VDD),
        convergence.settled_delays(write_loop(tmp_path / "candidate.txt", candidate), VDD))
    assert result["reference_error_lsb"] == pytest.approx(-0.2, abs=2e-3)
    assert result["mean_difference_lsb"] == pytest.approx(0.05 + 0.3 / 10, abs=2e-3)
    assert result["worst_single_difference_lsb"] == pytest.approx(0.35, abs=2e-3)
    assert result["cycles_compared"] == 10


@pytest.mark.parametrize("outliers", [(0.2, -0.4), (-0.4, 0.2)])
def test_the_worst_single_delay_is_found_with_its_sign_in_either_order(outliers):
    cycles = np.arange(100, 110)
    reference = np.full(10, PERIOD)
    candidate = reference.copy()
    candidate[2] += outliers[0] * LSB
    candidate[7] += outliers[1] * LSB
    result = convergence.agreement((cycles, reference), (cycles, candidate))
    assert result["worst_single_difference_lsb"] == pytest.approx(-0.4)


def test_only_common_cycles_are_compared():
    reference = (np.arange(100, 110), np.full(10, PERIOD))
    candidate = (np.arange(105, 115), np.full(10, PERIOD + 0.1 * LSB))
    result = convergence.agreement(reference, candidate)
    assert result["cycles_compared"] == 5
    assert result["mean_difference_lsb"] == pytest.approx(0.1)


def test_a_file_without_the_line_nodes_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(hold)\n0 1.8\n1e-9 0\n")
    with pytest.raises(WaveError):
        convergence.settled_delays(path, VDD)


def test_a_missing_file_fails(tmp_path):
    assert convergence.main(["convergence", "1.8", str(tmp_path / "none.txt"), str(tmp_path / "none.txt")]) == 1


def test_runs_that_share_no_cycle_fail():
    with pytest.raises(WaveError):
        convergence.agreement((np.arange(100, 105), np.full(5, PERIOD)),
                              (np.arange(200, 205), np.full(5, PERIOD)))
