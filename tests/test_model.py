import dataclasses
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pwm import figures, model
from pwm.model import ModelError, Parameters

PERIOD = figures.PERIOD
LSB = figures.LSB
ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("tapline_model_frames.sv", "tapline_model.sv", "tapline_ctrl.sv")]
PROBES = ROOT / "tests" / "cases" / "model_probes.sv"
FIRST_FRAME = 11 * PERIOD


def build(folder, probe=None):
    """The frame testbench, with a probe module of tests/cases beside it if one is named."""
    output = folder / f"{probe or 'tapline_model'}.vvp"
    tops, sources = ["-s", "tapline_model_frames"], [*map(str, SOURCES)]
    if probe:
        tops += ["-s", probe]
        sources.append(str(PROBES))
    command = ["iverilog", "-g2012", *tops, "-o", str(output), *sources]
    subprocess.run(command, check=True, capture_output=True, text=True, timeout=60)
    return output


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return build(tmp_path_factory.mktemp("rtl"))


def femtoseconds(value):
    """The model's time step is 1 fs, so the made-up delays are whole femtoseconds."""
    return round(value * 1e15) / 1e15


def made_up(errors=None):
    """Taps one LSB apart past a 2 ns ref with unequal errors, and unequal mux paths."""
    if errors is None:
        errors = np.random.default_rng(5).uniform(-50e-12, 50e-12, 32)
    ref = 2.0e-9
    return Parameters(
        tap=[femtoseconds(ref + 0.12e-9 + k * LSB + errors[k]) for k in range(32)],
        ref=ref,
        fb=femtoseconds(ref + 32 * LSB + 7e-12),
        t8=femtoseconds(ref + 8 * LSB - 3e-12),
        t24=femtoseconds(ref + 24 * LSB + 4e-12),
        mux=[femtoseconds(0.55e-9 + 0.013e-9 * ((7 * k) % 11)) for k in range(32)],
        set_offset=0.81e-9,
        reset_offset=0.93e-9,
    )


def expected_width(parameters, code, line_scale=1.0):
    coarse, fine = divmod(min(max(code, 32), 4063), 32)
    tap = parameters.tap[0] + line_scale * (parameters.tap[fine] - parameters.tap[0])
    return (coarse * PERIOD + tap + parameters.mux[fine] + parameters.reset_offset
            - parameters.ref - parameters.set_offset)


def check_widths(pulses, parameters, codes, line_scale=1.0):
    assert len(pulses) == len(codes)
    for frame, ((rise, width), code) in enumerate(zip(pulses, codes)):
        start = FIRST_FRAME + frame * 128 * PERIOD + parameters.ref + parameters.set_offset
        assert abs(rise - start) < 1e-15, f"frame {frame} rose {rise - start:.3g} s late"
        error = width - expected_width(parameters, code, line_scale)
        assert abs(error) < 1e-15, f"code {code} is {error:.3g} s off"


def test_widths_follow_the_tap_and_mux_delays(vvp, tmp_path):
    parameters = made_up()
    codes = [2064, 3039, 1056, 37, 1103, 1616, 2590, 4031]
    check_widths(model.run(parameters, codes, tmp_path, vvp=vvp), parameters, codes)


def test_codes_saturate_at_32_and_4063(vvp, tmp_path):
    parameters = made_up()
    pulses = model.run(parameters, [0, 4095], tmp_path, vvp=vvp)
    assert pulses[0][1] == pytest.approx(expected_width(parameters, 32), abs=1e-15)
    assert pulses[1][1] == pytest.approx(expected_width(parameters, 4063), abs=1e-15)


@pytest.mark.parametrize("codes", [[1027, 2580], [2580, 1027]])
def test_each_frame_carries_its_own_code(vvp, tmp_path, codes):
    errors = np.zeros(32)
    errors[3], errors[20] = 50e-12, -50e-12
    parameters = made_up(errors)
    check_widths(model.run(parameters, codes, tmp_path, vvp=vvp), parameters, codes)


def test_line_scale_moves_the_taps_past_node_0(tmp_path):
    parameters = made_up()
    codes = [1056, 2580]
    pulses = model.run(parameters, codes, tmp_path, vvp=build(tmp_path, "line_scale_half"))
    check_widths(pulses, parameters, codes, line_scale=0.5)


def test_a_double_select_makes_pwm_unknown(tmp_path):
    with pytest.raises(ModelError, match="unknown"):
        model.run(made_up(), [2064, 3039, 1056], tmp_path, vvp=build(tmp_path, "select_fault"))


def test_missing_frames_fail(tmp_path):
    with pytest.raises(ModelError, match="2 whole pulses for 3 codes"):
        model.run(made_up(), [2064, 3039, 1056], tmp_path, vvp=build(tmp_path, "early_sleep"))


def numbers(parameters):
    return [f"{value * 1e9:.17g}" for value in parameters.values()]


@pytest.mark.parametrize("lines", [
    numbers(made_up())[:69],
    numbers(made_up()) + ["1.0"],
    numbers(made_up())[:10] + ["abc"] + numbers(made_up())[11:],
    numbers(made_up())[:10] + ["1.5ns"] + numbers(made_up())[11:],
    numbers(made_up())[:10] + ["1.5 2.5"] + numbers(made_up())[11:],
    numbers(made_up())[:10] + [""] + numbers(made_up())[11:],
    numbers(made_up())[:10] + ["-0.5"] + numbers(made_up())[11:],
    [],
], ids=["short", "extra", "word", "unit", "two", "blank", "negative", "empty"])
def test_a_bad_parameter_file_fails(vvp, tmp_path, monkeypatch, lines):
    monkeypatch.setattr(Parameters, "write", lambda self, path: Path(path).write_text(
        "".join(line + "\n" for line in lines)))
    with pytest.raises(ModelError, match="tapline_model"):
        model.run(made_up(), [2064], tmp_path, vvp=vvp)


def test_a_missing_parameter_file_fails(vvp, tmp_path, monkeypatch):
    monkeypatch.setattr(Parameters, "write", lambda self, path: None)
    with pytest.raises(ModelError, match="cannot open"):
        model.run(made_up(), [2064], tmp_path, vvp=vvp)


@pytest.mark.parametrize("text", ["", "2064\n12.5\n", "2064\n4096\n"], ids=["empty", "fraction", "wide"])
def test_a_bad_codes_file_fails(vvp, tmp_path, text):
    made_up().write(tmp_path / "params.txt")
    (tmp_path / "codes.txt").write_text(text)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+params={tmp_path / 'params.txt'}",
                             f"+codes={tmp_path / 'codes.txt'}", f"+edges={tmp_path / 'edges.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_a_missing_vvp_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.run(made_up(), [2064], tmp_path, vvp=tmp_path / "absent.vvp")


@pytest.mark.parametrize("field", ["ref", "set_offset"])
def test_a_nan_parameter_fails(field):
    with pytest.raises(ModelError):
        dataclasses.replace(made_up(), **{field: math.nan})


def test_a_nan_tap_or_a_short_list_fails():
    parameters = made_up()
    with pytest.raises(ModelError):
        dataclasses.replace(parameters, tap=parameters.tap[:31] + [math.nan])
    with pytest.raises(ModelError):
        dataclasses.replace(parameters, mux=parameters.mux[:31])


def test_the_parameter_file_holds_70_delays_in_ns(tmp_path):
    parameters = made_up()
    parameters.write(tmp_path / "params.txt")
    values = [float(line) for line in (tmp_path / "params.txt").read_text().splitlines()]
    assert len(values) == 70
    assert values[32] == pytest.approx(2.0)
    assert values[35] == pytest.approx(parameters.t24 * 1e9, abs=1e-12)
    assert values[69] == pytest.approx(0.93)


@pytest.mark.parametrize("text", [
    "rise 10.0\nunknown 20.0\nfall 30.0\n",
    "rise 10.0\nfall ten\n",
    "rise 10.0\nfell 20.0\n",
    "rise 10.0\nfall 20.0 30.0\n",
    "rise 10.0\nfall 5.0\n",
], ids=["unknown", "number", "kind", "fields", "order"])
def test_a_bad_edges_file_fails(tmp_path, text):
    (tmp_path / "edges.txt").write_text(text)
    with pytest.raises(ModelError):
        model.read_edges(tmp_path / "edges.txt")


def test_a_parameter_file_reads_back_as_written(tmp_path):
    parameters = made_up()
    parameters.write(tmp_path / "params.txt")
    again = Parameters.read(tmp_path / "params.txt")
    assert again.values() == pytest.approx(parameters.values(), rel=1e-12, abs=1e-24)
    assert again.reset_offset == pytest.approx(0.93e-9) and again.set_offset == pytest.approx(0.81e-9)
    assert again.t8 < again.t24


@pytest.mark.parametrize("text", ["", "1.0\n" * 69, "1.0\n" * 71, "1.0\n" * 69 + "one\n"])
def test_a_garbled_parameter_file_does_not_read(tmp_path, text):
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(ModelError):
        Parameters.read(tmp_path / "params.txt")


def test_width_errors_show_a_late_tap_at_its_own_codes_only(vvp, tmp_path):
    # Tap 5 is 0.3 LSB late and tap 16, that of the reference code, is exact.
    errors = np.zeros(32)
    errors[5] = femtoseconds(0.3 * LSB)
    parameters = made_up(errors)
    codes = [37, 38, 32 * 50 + 5, 4063, 32]
    result = model.width_errors(parameters, codes, tmp_path, vvp)
    mux = [parameters.mux[code % 32] - parameters.mux[16] for code in codes]
    expected = np.array([0.3, 0, 0.3, 0, 0]) + np.array(mux) / LSB
    assert result == pytest.approx(expected, abs=1e-6)
