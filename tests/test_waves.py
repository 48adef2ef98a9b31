import numpy as np
import pytest

from pwm.waves import WaveError, crossings, mean_between, read_columns, read_wrdata, release_time


def test_crossings_of_a_sine_fall_on_known_times():
    time = np.linspace(0, 4e-9, 40001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * time / 1e-9 - np.pi / 2)
    rises = crossings(time, value, 0.9)
    falls = crossings(time, value, 0.9, rising=False)
    assert rises == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], abs=1e-13)
    assert falls == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9, 3.75e-9], abs=1e-13)


def test_ringing_at_the_threshold_adds_no_edge():
    time = np.arange(8.0)
    value = np.array([0, 1.0, 0.88, 0.92, 0.89, 1.8, 0, 1.8])
    assert crossings(time, value, 0.9) == pytest.approx([0.9, 6.5])


def test_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 10, 11)
    assert mean_between(time, 2 * time, 2, 6) == pytest.approx(8.0)
    with pytest.raises(WaveError):
        mean_between(time, time, 5, 12)


def test_wrdata_columns_are_read_by_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    waves = read_wrdata(path)
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(b)"] == pytest.approx([2, 4])


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n1e-9\n", "time v(a)\n0 1\n1e-9 x\n",
                                  "time v(a)\n1e-9 1\n0 2\n", "time v(a)\n0 nan\n1e-9 1\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "absent.txt")


# NAMED COLUMNS AND RELEASE

def write_record(path, rows, header="time v(pd) v(node)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")


def test_columns_are_named_in_the_order_written(tmp_path):
    write_record(tmp_path / "run.txt", [(0, 1.8, 0.2), (1e-9, 0.0, 0.5)])
    time, waves = read_columns(tmp_path / "run.txt", ["pd", "node"])
    assert list(time) == [0, 1e-9]
    assert list(waves["pd"]) == [1.8, 0.0] and list(waves["node"]) == [0.2, 0.5]
    with pytest.raises(WaveError):
        read_columns(tmp_path / "run.txt", ["pd"])


def test_release_is_the_one_fall_of_power_down():
    time = np.linspace(0, 10e-9, 101)
    pd = np.where(time < 4e-9, 1.8, 0.0)
    assert release_time(time, pd, 1.8) == pytest.approx(3.95e-9, abs=1e-12)
    with pytest.raises(WaveError):
        release_time(time, np.full_like(time, 1.8), 1.8)
    with pytest.raises(WaveError):
        release_time(time, np.where((time < 4e-9) | ((time > 6e-9) & (time < 8e-9)), 1.8, 0.0), 1.8)
