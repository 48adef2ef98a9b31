import numpy as np
import pytest

from pwm import figures, fit, sndr, taps
from test_model import build

PERIOD = figures.PERIOD
LSB = figures.LSB


def even_line(error=None):
    delays = {f"tap{k}": 2e-9 + k * LSB for k in range(32)}
    if error is not None:
        for k, value in error.items():
            delays[f"tap{k}"] += value
    delays.update(ref=2.1e-9, fb=2.1e-9 + PERIOD, t8=2.1e-9 + PERIOD / 4, t24=2.1e-9 + 0.75 * PERIOD)
    return delays


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return build(tmp_path_factory.mktemp("rtl"))


def test_an_even_line_gives_the_ideal_modulator(vvp, tmp_path):
    # The model's fixed offset moves every width alike, which changes only the mean.
    result, (frequency, level) = taps.voice(taps.model_parameters(even_line()), tmp_path, vvp)
    assert result == pytest.approx(sndr.sndr_of_codes(sndr.reference_codes()), abs=0.01)
    assert 75 < result < 80
    assert level[np.argmin(np.abs(frequency - 1e3))] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_step_in_the_line_lowers_the_figure_either_way(vvp, tmp_path, sign):
    # The upper half of the taps 0.75 LSB off puts that error on every other fine code, so
    # the error power grows about threefold over the quantisation alone.
    late = taps.model_parameters(even_line({k: sign * 0.75 * LSB for k in range(16, 32)}))
    result, _ = taps.voice(late, tmp_path, vvp)
    assert 69.5 < result < 72
    delays = even_line({k: sign * 0.75 * LSB for k in range(16, 32)})
    edges = np.append([delays[name] for name in fit.TAPS], delays["tap0"] + PERIOD)
    assert figures.tap_linearity(edges)[0] == pytest.approx(0.75)


def test_the_profile_file_places_each_step_error_at_its_own_step(tmp_path):
    # Tap 5 late by 0.4 LSB lengthens step 5 and shortens step 6.
    delays = even_line({5: 0.4 * LSB})
    edges = np.append([delays[name] for name in fit.TAPS], delays["tap0"] + PERIOD)
    taps.write_profile(tmp_path / "linearity.txt", edges)
    table = np.loadtxt(tmp_path / "linearity.txt", skiprows=1)
    assert open(tmp_path / "linearity.txt").readline().split() == ["step", "dnl_lsb", "inl_lsb"]
    assert table.shape == (32, 3)
    assert table[4, 1] == pytest.approx(0.4) and table[5, 1] == pytest.approx(-0.4)
    assert table[4, 2] == pytest.approx(0.4) and table[5, 2] == pytest.approx(0)
    assert np.all(np.abs(np.delete(table[:, 1], [4, 5])) < 1e-9)
