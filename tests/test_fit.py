import numpy as np
import pytest

from pwm import figures, fit
from pwm.waves import WaveError
from pulse_trains import pulses

PERIOD = figures.PERIOD
LSB = figures.LSB
VDD = 1.8
EDGE = 100e-12
STEP = 20e-12


def line(mux, set_offset=800e-12, reset_offset=550e-12, tap_error=None):
    """Waves of a fit run whose line, mux and combiner have the given delays."""
    time = np.arange(0, fit.STOP_CYCLES * PERIOD, STEP)
    clock = PERIOD * np.arange(1, fit.STOP_CYCLES)
    error = np.zeros(32) if tap_error is None else np.asarray(tap_error)
    delays = {f"tap{k}": 2e-9 + k * LSB + error[k] for k in range(32)}
    delays.update(ref=2.1e-9, fb=2.1e-9 + PERIOD, t8=2.1e-9 + PERIOD / 4, t24=2.1e-9 + 0.75 * PERIOD)
    waves = {"time": time, "v(clk)": pulses(time, clock, VDD, EDGE, PERIOD / 2)}
    for name, delay in delays.items():
        waves[f"v({name})"] = pulses(time, clock + delay, VDD, EDGE, PERIOD / 2)

    # the mux output follows each path in its own cycle
    path_edges = {k: clock[fit.cycle_of(k) - 1] + delays[f"tap{k}"] + mux[k] for k in range(32)}
    waves["v(mux_out)"] = pulses(time, sorted(path_edges.values()), VDD, EDGE, PERIOD / 8)

    # each pulse set at ref of cycle A, reset by the first mux edge of cycle A + 2
    rises = [clock[cycle - 1] + delays["ref"] + set_offset for cycle in fit.SET_CYCLES]
    falls = [path_edges[cycle + 2 - fit.FIRST_PATH] + reset_offset for cycle in fit.SET_CYCLES]
    pwm = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        pwm = np.maximum(pwm, VDD * (np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1)))
    waves["v(pwm)"] = pwm
    return time, waves, delays


def test_fit_returns_the_delays_it_was_given():
    mux = 400e-12 + 5e-12 * np.sin(np.arange(32))
    error = 30e-12 * np.cos(np.arange(32))
    time, waves, delays = line(mux, tap_error=error)
    result = fit.fit(time, waves, VDD)
    assert result["tap"] == pytest.approx([delays[f"tap{k}"] for k in range(32)], abs=1e-13)
    assert result["ref"] == pytest.approx(delays["ref"], abs=1e-13)
    assert result["fb"] - result["ref"] == pytest.approx(PERIOD, abs=1e-13)
    assert result["t8"] == pytest.approx(delays["t8"], abs=1e-13)
    assert result["mux"] == pytest.approx(list(mux), abs=1e-13)
    assert result["set_offset"] == pytest.approx(800e-12, abs=1e-13)
    assert result["reset_offset"] == pytest.approx(550e-12, abs=1e-13)

    summary = fit.summary(result)
    assert summary["mux_spread_lsb"] == pytest.approx((mux.max() - mux.min()) / LSB, abs=1e-4)
    assert summary["line_error_lsb"] == pytest.approx(0, abs=1e-4)
    steps = np.diff(np.append(2e-9 + np.arange(32) * LSB + error, 2e-9 + error[0] + PERIOD))
    assert summary["fit_dnl_lsb"] == pytest.approx(np.max(np.abs(steps / LSB - 1)), abs=1e-4)


@pytest.mark.parametrize("slow", [0, 31])
def test_one_slow_path_sets_the_spread_either_end(slow):
    mux = np.full(32, 400e-12)
    mux[slow] += 0.5 * LSB
    time, waves, _ = line(mux)
    assert fit.summary(fit.fit(time, waves, VDD))["mux_spread_lsb"] == pytest.approx(0.5, abs=1e-4)


def test_a_path_that_takes_another_tap_shows_its_offset():
    # tap 9 selected, tap 17's edge passed: eight steps late
    mux = np.full(32, 400e-12)
    mux[9] += 8 * LSB
    time, waves, _ = line(mux)
    assert fit.summary(fit.fit(time, waves, VDD))["mux_spread_lsb"] == pytest.approx(8, abs=1e-3)


def test_a_lost_edge_or_a_stray_pulse_fails():
    time, waves, _ = line(np.full(32, 400e-12))
    lost = dict(waves)
    lost["v(tap5)"] = np.where(time > 6 * PERIOD, 0.0, waves["v(tap5)"])
    with pytest.raises(WaveError):
        fit.fit(time, lost, VDD)
    stray = dict(waves)
    stray["v(pwm)"] = np.maximum(waves["v(pwm)"], pulses(time, [2 * PERIOD], VDD, EDGE, 5e-9))
    with pytest.raises(WaveError):
        fit.fit(time, stray, VDD)
    missing = {name: values for name, values in waves.items() if name != "v(mux_out)"}
    with pytest.raises(WaveError):
        fit.fit(time, missing, VDD)
