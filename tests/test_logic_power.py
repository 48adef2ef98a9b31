from pathlib import Path

import numpy as np
import pytest

from pwm import logic_power, post
from pwm.figures import PERIOD
from pwm.logic_power import PowerError, estimate, parse_report
from pwm.waves import WaveError

REPORT = (Path(__file__).parent / "cases" / "routed_power_report.txt").read_text()


# POWER REPORT

def test_report_known_answer():
    terms = parse_report(REPORT)
    assert terms["total_w"] == pytest.approx(7.519290e-05, rel=1e-6)
    assert terms["internal_w"] == pytest.approx(5.863026e-05, rel=1e-6)
    assert terms["switching_w"] == pytest.approx(1.656152e-05, rel=1e-6)
    assert terms["leakage_w"] == pytest.approx(1.120719e-09, rel=1e-6)
    assert (terms["annotated"], terms["unannotated"], terms["parasitic_gaps"]) == (762, 0, 0)


def test_report_counts_drivers_without_parasitics():
    text = REPORT.replace("missing on 0 loaded drivers of 7", "missing on 2 loaded drivers of 9")
    assert parse_report(text)["parasitic_gaps"] == 2


@pytest.mark.parametrize("old, new", [
    ("Total                5.863026e-05", "Total                9.863026e-05"),
    ("Clock                1.177090e-05", "Clock                5.177090e-05"),
    ("7.519290e-05", "nan"),
    ("7.519290e-05", "-"),
    ("Power (Watts)", "Power (mW)"),
    ("Annotated 762 pin activities.", ""),
    ("unannotated     0", ""),
    ("Parasitics missing on 0 loaded drivers of 7 unannotated.", ""),
    ("missing on 0 loaded", "missing on some loaded"),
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

def test_estimate_on_the_routed_block(tmp_path):
    # 42 flops, two clock trees and the hold buffers at 25.6 MHz: 30 to 60 uA at tt, half of it at half the rate
    current = estimate(folder=tmp_path / "at_period", period=PERIOD)["logic_ma"]
    assert 0.030 < current < 0.060
    slower = estimate(folder=tmp_path / "at_two_periods", period=2 * PERIOD)["logic_ma"]
    assert 1.8 < current / slower < 2.2


def scaled_parasitics(path, scale):
    """The routed block's SPEF with every capacitance scaled."""
    lines, section = [], None
    for line in logic_power.PARASITICS.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("*"):
            section = words[0]
        if words and words[0] == "*D_NET":
            line = f"{words[0]} {words[1]} {float(words[2]) * scale:.6g}"
        elif section == "*CAP" and len(words) in (3, 4):
            line = " ".join(words[:-1] + [f"{float(words[-1]) * scale:.6g}"])
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wire_capacitance_adds_switching(tmp_path):
    # The wires hold about a third of the switched capacitance.
    base = estimate(folder=tmp_path / "base")
    doubled = estimate(folder=tmp_path / "doubled",
                       parasitics=scaled_parasitics(tmp_path / "doubled.spef", 2))
    assert 1.1 < doubled["logic_switching_ma"] / base["logic_switching_ma"] < 1.9
    assert doubled["logic_internal_ma"] == pytest.approx(base["logic_internal_ma"], rel=0.05)


def test_script_reads_parasitics_and_propagates_clocks():
    lines = [line.split()[0] for line in (logic_power.BENCH / "power.tcl").read_text().splitlines()
             if line.strip() and not line.startswith(("#", " "))]
    for command in ("read_spef", "set_propagated_clock", "read_vcd"):
        assert command in lines
    assert lines.index("read_spef") < lines.index("report_power")
    assert lines.index("set_propagated_clock") < lines.index("report_power")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PowerError, match="no netlist"):
        estimate(tmp_path / "none.v", tmp_path)


def test_missing_parasitics_fails(tmp_path):
    with pytest.raises(PowerError, match="no parasitics"):
        estimate(folder=tmp_path, parasitics=tmp_path / "none.spef")


def test_parasitics_missing_a_net_fail(tmp_path):
    text = logic_power.PARASITICS.read_text()
    first = text.index("*D_NET")
    cut = tmp_path / "cut.spef"
    cut.write_text(text[:first] + text[text.index("*END", first) + len("*END"):])
    with pytest.raises(PowerError, match="loaded drivers have no parasitics"):
        estimate(folder=tmp_path, parasitics=cut)


def test_garbled_parasitics_fail(tmp_path):
    garbled = tmp_path / "garbled.spef"
    garbled.write_text("*SPEF\n*D_NET\n")
    with pytest.raises(PowerError, match="sta failed"):
        estimate(folder=tmp_path, parasitics=garbled)


def test_broken_netlist_fails(tmp_path):
    netlist = tmp_path / "broken.v"
    netlist.write_text("module tapline_ctrl(clk);\n  input clk;\n  sky130_fd_sc_hd__inv_1 u (.A(clk), .Y(y))\n")
    with pytest.raises(PowerError, match="iverilog failed"):
        estimate(netlist, tmp_path)


def test_unknown_period_fails(tmp_path):
    with pytest.raises(PowerError):
        estimate(folder=tmp_path, period=10 * PERIOD)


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
    assert 0.030 < result["logic_ma"] < 0.060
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
