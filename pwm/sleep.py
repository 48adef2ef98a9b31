import re
import sys

import numpy as np

from pwm import figures, trim
from pwm.pulses import preset, whole_circuit
from pwm.spice import ROOT, SimulationError, environment, kit_cells, printed, run
from pwm.waves import WaveError, column, crossings, mean_between, read_wrdata

PERIOD = figures.PERIOD
NETLIST = ROOT / "build" / "synth" / "tapline_ctrl.spice"
# The loop starts from the trimmed vctrl, so it is at lock when the detector is enabled at the
# eighth clock edge. pd is asserted eight cycles later, a quarter period after a clock edge while
# node 0 is high, and the current is averaged over cycles 15 to 30 after that.
SLEEP_CYCLES = 16.25
STOP_CYCLES = 47


def loop_stimulus(vctrl):
    return preset(vctrl) + f"""
Vpd pd_source 0 pwl(0 0 {{t_sleep}} 0 {{t_sleep+200p}} {{vdd}})
.param t_sleep={{{SLEEP_CYCLES}*period}}
.param code_a={figures.CODE_REF} code_b={figures.CODE_REF} code_c={figures.CODE_REF}
.param t_code_b={{1000*period}} t_code_c={{1001*period}}

.control
save v(pd) v(xdut.xline.n0) i(vdd)
tran $&average_step {STOP_CYCLES * PERIOD} 0 $&average_step
set wr_singlescale
set wr_vecnames
wrdata sleep.txt v(pd) v(xdut.xline.n0) i(vdd)
.endc
"""


HELD = {"vpwr": "vlogic", "vgnd": "0", "clk": "0", "t8": "0", "t24": "0", "rstb": "vbench", "pd": "vbench"}
OUTPUTS = {"bias_en", "line_en", "pfd_en", "set_win", "rst_win", "frame"}


def held_node(port):
    """The node of each port of the logic held in power-down: pd and rstb high, gclk, t8 and t24
    low, the code 2064 and the outputs open."""
    if port in HELD:
        return HELD[port]
    code = re.fullmatch(r"code_(\d+)", port)
    if code and int(code.group(1)) < 12:
        return "vbench" if (figures.CODE_REF >> int(code.group(1))) & 1 else "0"
    if port in OUTPUTS or re.fullmatch(r"slo_[0-7]|shi_[0-3]", port):
        return f"held_{port}"
    raise SimulationError(f"the logic's port {port} has no held level")


def held_logic(env, netlist):
    """The synthesised logic on transistors on a supply of its own, held in power-down. Nothing
    in it moves, so its current is that of its operating point."""
    text = netlist.read_text()
    header = re.search(r"^\.subckt\s+tapline_ctrl_cells\s+(.*?)$(?=\n(?!\+))", text, re.M | re.S | re.I)
    if not header:
        raise SimulationError(f"{netlist} defines no tapline_ctrl_cells")
    ports = header.group(1).replace("\n+", " ").split()
    if len(ports) != 37 or len(set(ports)) != len(ports):
        raise SimulationError(f"tapline_ctrl_cells has {len(ports)} ports, expected 37 distinct")
    nodes = [held_node(port) for port in ports]
    cells = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", text, re.M)))
    if not cells:
        raise SimulationError(f"{netlist} instantiates no kit cell")
    return (f"tapline control logic on transistors held in power-down\n"
            f".include {env['header']}\n{kit_cells(cells, '')}{text}\n"
            f"Vlogic vlogic 0 {{vdd}}\n"
            f"Vbench vbench 0 {{vdd}}\n"
            f"Xlogic {' '.join(nodes)} tapline_ctrl_cells\n"
            f".control\nop\nlet logic_ua = -i(vlogic) * 1e6\necho \"logic_ua = $&logic_ua\"\n.endc\n.end\n")


def currents(waves, vdd, logic_ua):
    """Power-down current of the IP over cycles 15 to 30 after pd rises, the logic's beside it,
    and their sum, in uA."""
    time = next(iter(waves.values()))
    pd, node0, supply = (column(waves, name) for name in ("v(pd)", "v(xdut.xline.n0)", "i(vdd)"))
    rises = crossings(time, pd, vdd / 2)
    if len(rises) != 1:
        raise WaveError(f"pd rises {len(rises)} times, expected once")
    entry = float(rises[0])
    if np.interp(entry, time, node0) < vdd / 2:
        raise WaveError("pd was asserted while node 0 was low")
    if not np.isfinite(logic_ua) or logic_ua < 0:
        raise WaveError(f"the held logic draws {logic_ua} uA")
    ip_ua = -mean_between(time, supply, entry + 15 * PERIOD, entry + 30 * PERIOD) * 1e6
    return {"ip_ua": ip_ua, "logic_ua": logic_ua, "supply_ua": ip_ua + logic_ua}


def main():
    try:
        env = environment()
        if not NETLIST.is_file():
            raise SimulationError(f"no {NETLIST}: make it with make rtl")
        vctrl = trim.locked_vctrl(env)
        run("sleep", whole_circuit(env, "tapline power-down current entered from a running loop",
                                   loop_stimulus(vctrl)), env["folder"])
        logic_ua = printed(run("logic", held_logic(env, NETLIST), env["folder"]), ["logic_ua"])["logic_ua"]
        result = {"vctrl_trim": vctrl,
                  **currents(read_wrdata(env["folder"] / "sleep.txt"), env["vdd"], logic_ua)}
    except (SimulationError, WaveError, OSError) as failure:
        print(f"sleep: {failure}", file=sys.stderr)
        return 1
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
