from pathlib import Path

import numpy as np
import pytest

from pwm import logic_power, post
from pwm.figures import PERIOD
from pwm.logic_power import PowerError, estimate, parse_report
from pwm.waves import WaveError

REPORT = (Path(__file__).parent / "cases" / "current_power_report.txt").read_text()


# POWER REPORT

def test_report_known_answer():
    terms = parse_report(REPORT)
    assert terms["total_w"] == pytest.approx(4.963591e-05, rel=1e-6)
    assert terms["internal_w"] == pytest.approx(4.728583e-05, rel=1e-6)
    assert terms["switching_w"] == pytest.approx(2.349266e-06, rel=1e-6)
    assert terms["leakage_w"] == pytest.approx(8.142423e-10, rel=1e-6)
    assert (terms["annotated"], terms["unannotated"]) == (630, 0)


@pytest.mark.parametrize("old, new", [
    ("Total                4.728583e-05", "Total                9.728583e-05"),
    ("Sequential           4.570707e-05", "Sequential           1.570707e-05"),
    ("4.963591e-05", "nan"),
    ("4.963591e-05", "-"),
    ("Power (Watts)", "Power (mW)"),
    ("Annotated 630 pin activities.", ""),
    ("unannotated     0", ""),
])
def test_garbled_report_fails(old, new):
    assert old in REPORT
    with pytest.raises(PowerError):
        parse_report(REPORT.replace(old, new))


@pytest.mark.parametrize("cut", [0, 200, REPORT.index("Total")])
def test_cut_report_fails(cut):
    with pytest.raises(PowerError):
        parse_report(REPORT[:cut])


# ESTIMATE

def test_estimate_on_the_built_netlist(tmp_path):
    # 42 flops clocked at 25.6 MHz: 20 to 40 uA at tt, and half of it at half the rate
    current = estimate(logic_power.NETLIST, tmp_path / "at_period", PERIOD)["logic_ma"]
    assert 0.020 < current < 0.040
    slower = estimate(logic_power.NETLIST, tmp_path / "at_two_periods", 2 * PERIOD)["logic_ma"]
    assert 1.8 < current / slower < 2.2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PowerError, match="no netlist"):
        estimate(tmp_path / "none.v", tmp_path)


def test_broken_netlist_fails(tmp_path):
    netlist = tmp_path / "broken.v"
    netlist.write_text("module tapline_ctrl(clk);\n  input clk;\n  sky130_fd_sc_hd__inv_1 u (.A(clk), .Y(y))\n")
    with pytest.raises(PowerError, match="iverilog failed"):
        estimate(netlist, tmp_path)


def test_unknown_period_fails(tmp_path):
    with pytest.raises(PowerError):
        estimate(logic_power.NETLIST, tmp_path, 10 * PERIOD)


# FRAME RATE OF A RUN

def test_frame_period():
    starts = 100e-9 + np.array([0, 128, 256]) * 39.1e-9
    assert post.frame_period(starts) == pytest.approx(39.1e-9, rel=1e-9)
    with pytest.raises(WaveError):
        post.frame_period(100e-9 + np.array([0, 128, 257]) * PERIOD)
    with pytest.raises(WaveError):
        post.frame_period([100e-9])


# LOCKED SUPPLY CURRENT

def write_pulses(folder, period):
    lsb = period / 32
    starts = 16 * period + 0.8e-9 + np.arange(4) * 128 * period
    widths = np.array([2064, 2064, 3039, 1056]) * lsb + 3e-9
    edges = np.sort(np.concatenate([starts, starts + widths]))
    time = np.unique(np.concatenate([[0, 5.75 * period - 1e-11, 5.75 * period + 1e-11],
                                     edges - 1e-11, edges + 1e-11, [16992e-9]]))
    pd = np.where(time < 5.75 * period, 1.8, 0.0)
    high = np.zeros_like(time, dtype=bool)
    for start, width in zip(starts, widths):
        high |= (time > start) & (time < start + width)
    columns = [time, pd, np.where(high, 1.8, 0.0), np.full_like(time, 0.734), np.full_like(time, -0.118e-3)]
    np.savetxt(folder / "pulses_typ.txt", np.column_stack(columns), comments="",
               header="time v(pd) v(pwm) v(xdut.vctrl) i(vdd)")


def test_pulses_typ_adds_the_logic(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_pulses(tmp_path, PERIOD)
    result = post.pulses_typ()
    assert result["transistor_ma"] == pytest.approx(0.118, rel=1e-6)
    assert 0.020 < result["logic_ma"] < 0.040
    assert result["supply_ma"] == pytest.approx(result["transistor_ma"] + result["logic_ma"], rel=1e-9)
    assert result["width_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert (tmp_path / "logic_power" / "sta.log").is_file()


def test_pulses_typ_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(logic_power, "NETLIST", tmp_path / "none.v")
    write_pulses(tmp_path, PERIOD)
    with pytest.raises(PowerError):
        post.pulses_typ()
