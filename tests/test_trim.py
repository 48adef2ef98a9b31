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


def runs(text):
    return [line.split() for line in text.splitlines() if line.startswith("trim run ")]


def test_each_run_stops_as_its_edge_leaves(tmp_path):
    _, text = trimmed(tmp_path, 0.76)
    period, lsb = 39.0625, 39.0625 / 32
    # The first run, at 0.75 V, times the second edge. It enters 1.02 periods in and crosses
    # half supply 0.1 ns into its rise, and its delay is 1.02 periods, so it leaves at 79.79 ns.
    stops = [float(words[7]) for words in runs(text)]
    assert 79.79 <= stops[0] <= 79.89
    for words, edge in zip(runs(text), [2, 2, 3, 3]):
        leaves = (0.02 + edge - 1) * period + 0.1 + period + float(words[11]) * lsb
        assert leaves <= float(words[7]) <= leaves + 0.1


@pytest.mark.parametrize("root, second", [(0.72, 0.7264), (0.76, 0.76), (0.83, 0.8011)])
def test_second_run_steps_on_the_nominal_slope(tmp_path, root, second):
    # At 0.75 V the speed is 1 / (1 + 2 (root - 0.75)) - 1, and the step is minus the speed over
    # 2.7 a volt, but at least 10 mV.
    _, text = trimmed(tmp_path, root)
    assert float(runs(text)[1][4]) == pytest.approx(second, abs=2e-4)


def test_search_leaves_no_breakpoint(tmp_path):
    line = LINE.replace("root=0.76", "root=0.8")
    control = f"{trim.search(1.8)}tran 100p 200n\nlet end_ns = time[length(time) - 1] * 1e9\necho \"end_ns = $&end_ns\"\n"
    text = run("trim", f"trim search on a stand-in line\n{line}\n.control\n{control}.endc\n.end\n", tmp_path)
    assert printed(text, ["end_ns"])["end_ns"] == pytest.approx(200)


def test_search_reaches_a_root_far_from_its_start(tmp_path):
    vctrl, _ = trimmed(tmp_path, 0.95)
    assert vctrl == pytest.approx(0.95, abs=2e-3)


def test_edge_past_the_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        trimmed(tmp_path, 0.76, tail=3)


def test_too_few_runs():
    with pytest.raises(ValueError):
        trim.search(1.8, runs=1)
