import numpy as np
import pytest

from pwm import sleep
from pwm.figures import PERIOD
from pwm.spice import SimulationError
from pwm.waves import WaveError

ENTRY = sleep.SLEEP_CYCLES * PERIOD


def waves(pd_rises=(ENTRY,), node0=1.98):
    time = np.linspace(0, sleep.STOP_CYCLES * PERIOD, 4701)
    pd = np.zeros_like(time)
    for rise in pd_rises:
        pd = np.where(time > rise, 1.98 - pd, pd)
    return {"time": time, "v(pd)": pd, "v(xdut.xline.n0)": np.full_like(time, node0),
            "i(vdd)": np.where(time > ENTRY + 10 * PERIOD, -0.2e-6, -40e-6)}


def held_netlist(folder, ports):
    path = folder / "held.spice"
    path.write_text(f".subckt tapline_ctrl_cells {ports}\nX1 pd vgnd vgnd vpwr vpwr frame sky130_fd_sc_hd__inv_1\n.ends\n")
    return path


PORTS = ("vpwr vgnd clk t8 t24 rstb pd " + " ".join(f"code_{bit}" for bit in range(11, -1, -1))
         + " bias_en line_en pfd_en set_win rst_win " + " ".join(f"slo_{bit}" for bit in range(7, -1, -1))
         + " " + " ".join(f"shi_{bit}" for bit in range(3, -1, -1)) + " frame")


# CURRENTS

def test_known_answer():
    result = sleep.currents(waves(), 1.98, 0.03)
    assert result["ip_ua"] == pytest.approx(0.2, rel=1e-6)
    assert result["logic_ua"] == pytest.approx(0.03, rel=1e-6)
    assert result["supply_ua"] == pytest.approx(0.23, rel=1e-6)


def test_pd_must_rise_once():
    with pytest.raises(WaveError):
        sleep.currents(waves(pd_rises=()), 1.98, 0.03)
    with pytest.raises(WaveError):
        sleep.currents(waves(pd_rises=(ENTRY, ENTRY + 5 * PERIOD, ENTRY + 6 * PERIOD)), 1.98, 0.03)


def test_entry_with_node0_low_fails():
    with pytest.raises(WaveError):
        sleep.currents(waves(node0=0.0), 1.98, 0.03)


@pytest.mark.parametrize("logic_ua", [float("nan"), -0.01])
def test_unphysical_logic_current_fails(logic_ua):
    with pytest.raises(WaveError):
        sleep.currents(waves(), 1.98, logic_ua)


def test_missing_supply_fails():
    data = waves()
    del data["i(vdd)"]
    with pytest.raises(WaveError):
        sleep.currents(data, 1.98, 0.03)


# HELD LOGIC

def test_held_levels():
    assert [sleep.held_node(port) for port in ["vpwr", "vgnd", "clk", "rstb", "pd"]] == \
        ["vlogic", "0", "0", "vbench", "vbench"]
    code = [sleep.held_node(f"code_{bit}") for bit in range(11, -1, -1)]
    assert code == ["vbench"] + ["0"] * 6 + ["vbench"] + ["0"] * 4  # 2064
    assert sleep.held_node("slo_3") == "held_slo_3"
    with pytest.raises(SimulationError):
        sleep.held_node("code_12")


def test_held_deck_follows_the_port_order(tmp_path):
    ports = PORTS.split()
    shuffled = " ".join(ports[1:] + ports[:1])
    deck = sleep.held_logic({"header": tmp_path / "header.spice"}, held_netlist(tmp_path, shuffled))
    instance = next(line for line in deck.splitlines() if line.startswith("Xlogic")).split()
    assert instance[1:-1] == [sleep.held_node(port) for port in shuffled.split()]
    assert ".subckt sky130_fd_sc_hd__inv_1" in deck


def test_held_deck_needs_every_port(tmp_path):
    with pytest.raises(SimulationError):
        sleep.held_logic({"header": tmp_path / "header.spice"}, held_netlist(tmp_path, PORTS.replace(" frame", "")))
    with pytest.raises(SimulationError):
        sleep.held_logic({"header": tmp_path / "header.spice"}, held_netlist(tmp_path, PORTS + " spare"))
