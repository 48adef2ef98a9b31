from pathlib import Path

import pytest

from pwm import trim
from pwm.spice import SimulationError, printed, run

LINE = (Path(__file__).parent / "cases" / "trim_line.spice").read_text()


def trimmed(folder, root, tail=1):
    line = LINE.replace("root=0.76", f"root={root}").replace("tail=1", f"tail={tail}")
    text = run("trim", f"trim search on a stand-in line\n{line}\n.control\n{trim.search(1.8)}.endc\n.end\n", folder)
    return printed(text, ["vctrl_trim"])["vctrl_trim"], text


@pytest.mark.parametrize("root", [0.72, 0.83])
def test_search_finds_one_period(tmp_path, root):
    vctrl, text = trimmed(tmp_path, root)
    assert vctrl == pytest.approx(root, abs=1e-3)
    assert text.count("trim run ") == trim.RUNS


def test_runs_stop_after_the_edge_of_a_slower_run(tmp_path):
    _, text = trimmed(tmp_path, 0.76)
    runs = [line.split() for line in text.splitlines() if line.startswith("trim run ")]
    stops = [float(words[7]) for words in runs]
    period = 39.0625
    # first run at 0.7 V: 4.5 periods; later ones a quarter period after the 0.7 V run's exit,
    # whose delay is 1.12 periods, entering 2.25 periods in
    assert stops[0] == pytest.approx(4.5 * period, abs=0.01)
    assert stops[1] == pytest.approx((2.25 + 1.12 + 0.25) * period, abs=0.5)
    assert all(stop < stops[0] for stop in stops[1:])


def test_search_reaches_past_its_starts(tmp_path):
    vctrl, _ = trimmed(tmp_path, 0.95)
    assert vctrl == pytest.approx(0.95, abs=2e-3)


def test_edge_past_the_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        trimmed(tmp_path, 0.76, tail=3)


def test_too_few_runs():
    with pytest.raises(ValueError):
        trim.search(1.8, runs=1)
