import re
from pathlib import Path

import pytest

from pwm.netlist import NetlistError, convert, kit_directions, kit_ports, main

CASES = Path(__file__).parent / "cases"
SMALL = (CASES / "current_small.v").read_text()

# a two-cell kit in place of the real one
PORTS = {"inv": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "nand": ["B", "A", "VGND", "VNB", "VPB", "VPWR", "Y"]}
DIRECTIONS = {"inv": {"A": "input", "Y": "output"}, "nand": {"A": "input", "B": "input", "Y": "output"}}
TINY = """module tiny(a, b, y);
  input a; input b; output y;
  wire n;
  nand g1 (.A(a), .B(b), .Y(n));
  inv g2 (.A(n), .Y(y));
endmodule
"""


def cells(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_small_case_on_the_kit(tmp_path):
    target = tmp_path / "small.spice"
    assert main(["netlist", str(CASES / "current_small.v"), str(target)]) == 0
    assert target.read_text() == (CASES / "current_small.spice").read_text()


def test_pins_follow_the_kit_order():
    # nand lists B before A here, so b comes first
    assert cells(convert(TINY, PORTS, DIRECTIONS)) == [
        ["Xg1", "b", "a", "vgnd", "vgnd", "vpwr", "vpwr", "n", "nand"],
        ["Xg2", "n", "vgnd", "vgnd", "vpwr", "vpwr", "y", "inv"]]
    swapped = dict(PORTS, nand=["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])
    assert cells(convert(TINY, swapped, DIRECTIONS))[0][1:3] == ["a", "b"]


def test_kit_views_agree():
    ports, directions = kit_ports(), kit_directions()
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert directions["sky130_fd_sc_hd__conb_1"] == {"HI": "output", "LO": "output"}


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand2_7", "not a cell of the kit"),
    (".B(\\state[0] ),", ".C(\\state[0] ),", "has no pin C"),
    (".B(\\state[0] ),", "", "input B is not connected"),
    (".A(data[1]),", ".A(data[2]),", "outside"),
    (".A(data[1]),", ".A(data[1:0]),", "takes 2 bits"),
    (".A(data[1]),", ".A(missing),", "not declared"),
    (".A(data[1]),", ".A(1'bx),", "unknown or floating"),
    (".A(data[1]),", ".A(_1_), .VPWR(_1_),", "power pin"),
    (".SUM(spare[1])", ".SUM(_0_)", "drive the same net"),
    (".SUM(spare[1])", ".SUM(spare[0])", "output q[1] is driven by nothing"),
    (".D(_0_),", ".D(spare[0]),", "driven by nothing"),
    ("wire _1_;", "wire _1_;\n  reg held;", "unsupported construct"),
    ("wire _1_;", "wire _1_;\n  always @(posedge clk) held <= 1'b1;", "cannot read"),
    ("assign ready = _1_;", "assign ready = _1_;\n  assign ready = 1'b0;", "drives a constant"),
    ("assign ready = _1_;", "assign ready = _1_;\n  assign rstb = clk;", "another input"),
    ("assign ready = _1_;", "assign ready = _1_;\n  assign _1_ = rstb;", "drives the input rstb"),
    ("endmodule", "endmodule\nmodule other(); endmodule", "only one module"),
    (".Y(_0_)", ".Y(_0_),", "a comma ends the pin list"),
    (".B(\\state[0] ),", ".B(\\state[0] )", "expected ,"),
    ("wire _1_;", "wire _1_;\n  wire q_0;", "both become the node"),
    ("wire _1_;", "wire _1_;\n  wire [1:0] state;", "both become the node"),
])
def test_faults_fail(old, new, message):
    assert old in SMALL
    with pytest.raises(NetlistError, match=re.escape(message)):
        convert(SMALL.replace(old, new, 1))


def test_missing_input_fails(tmp_path):
    assert main(["netlist", str(tmp_path / "none.v"), str(tmp_path / "none.spice")]) == 1
    assert not (tmp_path / "none.spice").exists()
