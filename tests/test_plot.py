import numpy as np
import pytest

from pwm import plot, spice
from pwm.waves import WaveError


def samples(folder, values):
    for number, value in values.items():
        sample = folder / f"tt_sample_{number}"
        sample.mkdir()
        (sample / "command.log").write_text(f"vctrl_trim = 0.73\ndnl_lsb = {value}\n")


@pytest.mark.parametrize("values", [{1: 0.12, 2: 0.17, 3: 0.08}, {1: 0.17, 2: 0.12, 3: 0.08}])
def test_the_worst_sample_is_found_in_either_order(tmp_path, values):
    samples(tmp_path, values)
    largest, read = plot.worst_sample(tmp_path, "dnl_lsb", max)
    smallest, _ = plot.worst_sample(tmp_path, "dnl_lsb", min)
    assert read[largest] == 0.17 and read[smallest] == 0.08
    assert smallest.name == "tt_sample_3"


def test_a_sample_without_the_figure_fails(tmp_path):
    samples(tmp_path, {1: 0.1})
    (tmp_path / "tt_sample_1" / "command.log").write_text("vctrl_trim = 0.73\n")
    with pytest.raises(spice.SimulationError):
        plot.worst_sample(tmp_path, "dnl_lsb", max)
    with pytest.raises(WaveError):
        plot.worst_sample(tmp_path / "tt_sample_1", "dnl_lsb", max)


def test_a_linearity_plot_is_drawn_and_a_garbled_file_fails(tmp_path):
    table = np.column_stack([np.arange(1, 33), np.zeros(32), np.zeros(32)])
    np.savetxt(tmp_path / "good.txt", table, header="step dnl_lsb inl_lsb", comments="")
    plot.linearity(tmp_path / "good.txt", tmp_path / "good.png", "test")
    assert (tmp_path / "good.png").stat().st_size > 1000
    np.savetxt(tmp_path / "short.txt", table[:31], header="step dnl_lsb inl_lsb", comments="")
    (tmp_path / "header.txt").write_text("step dnl\n1 0\n")
    for name in ["short.txt", "header.txt"]:
        with pytest.raises(WaveError):
            plot.linearity(tmp_path / name, tmp_path / "bad.png", "test")
