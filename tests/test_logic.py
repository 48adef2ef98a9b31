import shutil
import subprocess
from pathlib import Path

import pytest

from pwm import figures, logic
from pwm.logic import LogicError, Simulation

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "reset_window_late.patch"
LSB = figures.LSB


def case(top):
    return Simulation(top, ["logic_stops.sv"], "failures", "FAIL ")


def test_a_count_equals_its_described_lines():
    assert logic.count("checked 200 frames\nfailures = 0\n", "failures", "FAIL ") == 0
    text = "FAIL 1.0 ns: a\nFAIL 2.0 ns: b\nFAIL 3.0 ns: c\nfailures = 3\n"
    assert logic.count(text, "failures", "FAIL ") == 3
    text = "UNKNOWN pd low: slo at 100.500 ns\nreset_unknown_outputs = 1\n"
    assert logic.count(text, "reset_unknown_outputs", "UNKNOWN ") == 1


@pytest.mark.parametrize("text", [
    "",
    "checked 200 frames\n",
    "failures = \n",
    "failures = 2.5\n",
    "failures = -1\n",
    "failures = two\n",
    "failures = 0 1\n",
    "failures = 0\nfailures = 0\n",
    "FAIL 1.0 ns: a\nfailures = 0\n",
    "FAIL 1.0 ns: a\nfailures = 2\n",
], ids=["empty", "missing", "blank", "fraction", "negative", "word", "two", "twice", "fewer", "more"])
def test_a_garbled_or_missing_count_fails(text):
    with pytest.raises(LogicError):
        logic.count(text, "failures", "FAIL ")


def test_nominal_parameters_are_a_locked_line():
    parameters = logic.nominal_parameters()
    assert parameters.ref == pytest.approx(0.8e-9)
    assert parameters.tap[0] == pytest.approx(parameters.ref)
    assert parameters.tap[31] - parameters.tap[1] == pytest.approx(30 * LSB)
    assert parameters.t8 - parameters.ref == pytest.approx(8 * LSB)
    assert parameters.t24 - parameters.ref == pytest.approx(24 * LSB)
    assert parameters.fb - parameters.ref == pytest.approx(figures.PERIOD)
    assert parameters.mux == [pytest.approx(400e-12)] * 32
    assert parameters.set_offset == pytest.approx(800e-12)
    assert parameters.reset_offset == pytest.approx(550e-12)


def test_a_run_returns_its_count(tmp_path):
    value, text = logic.simulate(case("logic_counts"), tmp_path, benches=CASES)
    assert value == 2
    assert "FAIL 2.000 ns: second" in text


@pytest.mark.parametrize("top", ["logic_fatal", "logic_silent", "logic_absent"])
def test_a_stopped_silent_or_unbuilt_run_fails(tmp_path, top):
    with pytest.raises(LogicError):
        logic.simulate(case(top), tmp_path, benches=CASES)


def test_a_run_past_the_time_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "TIMEOUT", 1)
    with pytest.raises(LogicError, match="ran past"):
        logic.simulate(case("logic_endless"), tmp_path, benches=CASES)


def test_main_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1


def test_main_fails_on_a_failed_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run", lambda folder: (_ for _ in ()).throw(LogicError("vvp crashed")))
    assert logic.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_main_prints_both_counts(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run", lambda folder: (
        {"failures": 3, "reset_unknown_outputs": 1}, ["FAIL 1.0 ns: a"]))
    assert logic.main() == 0
    output = capsys.readouterr()
    assert output.out.splitlines() == ["failures = 3", "reset_unknown_outputs = 1"]
    assert "FAIL 1.0 ns: a" in output.err


def test_the_logic_passes_both_testbenches(tmp_path):
    result, described = logic.run(tmp_path)
    assert result == {"failures": 0, "reset_unknown_outputs": 0}
    assert described == []
    assert "checked 200 frames, smallest window margin 2.734 ns" in (
        tmp_path / "tapline_logic_bench.log").read_text()


def test_the_late_reset_window_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    result, described = logic.run(tmp_path / "run", rtl=tmp_path / "rtl")
    assert result["failures"] > 0
    assert result["reset_unknown_outputs"] == 0
    assert any("code 1056 at line scale 1.00: pwm 1328.2750 ns wide (1088.123 LSB)" in line
               for line in described)
