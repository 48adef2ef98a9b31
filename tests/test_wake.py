import numpy as np
import pytest

from pwm import figures, logic_power, wake
from pwm.waves import WaveError
from pulse_trains import pulses

PERIOD = figures.PERIOD
LSB = figures.LSB
VDD = 1.8
STEP = 100e-12
EDGE = 200e-12
RELEASE = 5.75 * PERIOD
FRAME_STARTS = [16 * PERIOD, 144 * PERIOD, 272 * PERIOD, 400 * PERIOD]


def record(widths_lsb, delays=None, current=-0.12e-3, starts=FRAME_STARTS, vctrl=0.73):
    """pd, line nodes, vctrl, pwm and supply of a wake that locks at once, with pulses of the
    given widths at the frame starts."""
    time = np.arange(0, 436 * PERIOD, STEP)
    pd = VDD * np.clip((RELEASE - time) / EDGE, 0, 1)
    node0_rises = (np.arange(8, 434) + 0.05) * PERIOD
    line = np.full(len(node0_rises), PERIOD) if delays is None else np.asarray(delays)
    pwm = np.zeros_like(time)
    for start, width in zip(starts, widths_lsb):
        pwm = np.maximum(pwm, pulses(time, [start], VDD, EDGE, width * LSB))
    waves = {
        "pd": pd,
        "node0": pulses(time, node0_rises, VDD, EDGE, PERIOD / 2),
        "node32": pulses(time, node0_rises + line, VDD, EDGE, PERIOD / 2),
        "vctrl": np.full_like(time, vctrl) if np.isscalar(vctrl) else vctrl(time),
        "pwm": pwm,
        "supply": np.full_like(time, current),
    }
    return time, waves


def test_frames_of_known_widths():
    widths = [2064.3, 2064.0, 3039.2, 1055.9]
    result, frames, period = wake.measure(*record(widths), VDD)
    # high 3039.2 - 2064.0 = 975.2 against 975, low 1055.9 - 2064.0 = -1008.1 against -1008
    assert result["width_error_lsb"] == pytest.approx(0.2, abs=0.005)
    assert result["width_high_lsb"] == pytest.approx(3039.2, abs=0.005)
    assert result["transistor_ma"] == pytest.approx(0.12, rel=1e-6)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert result["lock_cycles"] == 3 and result["lock_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert [start for start, _ in frames] == pytest.approx(FRAME_STARTS[1:], abs=EDGE)


@pytest.mark.parametrize("order", [(0.3, -0.1), (-0.1, 0.3)])
def test_the_worst_frame_is_taken_either_way_round(order):
    widths = [2064, 2064, 3039 + order[0], 1056 + order[1]]
    result, _, _ = wake.measure(*record(widths), VDD)
    assert result["width_error_lsb"] == pytest.approx(0.3, abs=0.005)


def test_vctrl_is_averaged_over_the_frames_only():
    def ramp(time):
        return np.where(time < FRAME_STARTS[1], 1.8, 0.7)
    result, _, _ = wake.measure(*record([2064, 2064, 3039, 1056], vctrl=ramp), VDD)
    assert result["vctrl_frames"] == pytest.approx(0.7, abs=1e-3)


def test_a_missing_frame_fails():
    with pytest.raises(WaveError):
        wake.measure(*record([2064, 2064, 3039]), VDD)


def test_frames_before_cycle_128_fail():
    starts = [16 * PERIOD, 100 * PERIOD, 228 * PERIOD, 356 * PERIOD]
    with pytest.raises(WaveError):
        wake.measure(*record([2064, 2064, 3039, 1056], starts=starts), VDD)


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("time v(pd) v(xdut.xline.n0)\n0 1.8 0\n1e-9 1.8 0\n")
    with pytest.raises(WaveError):
        wake.read(path)
    with pytest.raises(OSError):
        wake.read(tmp_path / "missing.txt")


# FRAME RATE AND LOCKED CURRENT

def test_frame_period():
    starts = 100e-9 + np.array([0, 128, 256]) * 39.1e-9
    assert wake.frame_period(starts) == pytest.approx(39.1e-9, rel=1e-9)
    with pytest.raises(WaveError):
        wake.frame_period(100e-9 + np.array([0, 128, 257]) * PERIOD)
    with pytest.raises(WaveError):
        wake.frame_period([100e-9])


def test_the_routed_logic_is_added(tmp_path):
    result = wake.locked_current(0.118, PERIOD, tmp_path)
    assert 0.030 < result["logic_ma"] < 0.060
    assert result["supply_ma"] == pytest.approx(0.118 + result["logic_ma"], rel=1e-9)
    assert (tmp_path / "sta.log").is_file()


def test_locked_current_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_power, "NETLIST", tmp_path / "none.v")
    with pytest.raises(logic_power.PowerError):
        wake.locked_current(0.118, PERIOD, tmp_path)
