from pathlib import Path

import pytest

from pwm import logic_power
from pwm.figures import PERIOD
from pwm.logic_power import PowerError, estimate, parse_report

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
