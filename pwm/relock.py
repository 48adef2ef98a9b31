import sys

import numpy as np

from pwm import figures, trim
from pwm.pulses import PERIOD, preset, whole_circuit
from pwm.spice import SimulationError, environment, run
from pwm.waves import WaveError, crossings, read_wrdata

GAP_START = 15
GAP_CYCLES = 52
RESTART_CYCLES = 120
SETTLED_FROM = 100


def stimulus(vctrl):
    """A loop locked from the trimmed vctrl whose clock stops low for 2 us with pd low."""
    stop = (GAP_START + GAP_CYCLES + RESTART_CYCLES + 1) * PERIOD
    gap_from = (GAP_START + 0.75) * PERIOD
    gap_to = (GAP_START + GAP_CYCLES + 0.75) * PERIOD
    return preset(vctrl) + f"""
Vpd pd_source 0 0
.param code_a={figures.CODE_REF} code_b={figures.CODE_REF} code_c={figures.CODE_REF}
.param t_code_b={{1000*period}} t_code_c={{1001*period}}

* CLOCK GAP
* The gate closes and opens while the bench clock is low, so no runt pulse reaches the buffer.
Vgap clock_run 0 pwl(0 1 {gap_from} 1 {gap_from + 100e-12} 0 {gap_to} 0 {gap_to + 100e-12} 1)
Bgap clock_gated 0 v=v(clk_source)*v(clock_run)

.control
save v(xdut.vctrl) v(xdut.xline.n0) v(xdut.xline.n32) v(clock_run)
tran $&edge_step {stop} 0 $&edge_step
set wr_singlescale
set wr_vecnames
wrdata relock.txt v(clock_run) v(xdut.vctrl) v(xdut.xline.n0) v(xdut.xline.n32)
.endc
"""


def gated(deck):
    """The whole-circuit deck with the clock buffer fed through the gap gate."""
    old = "Xclk_buffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4"
    if deck.count(old) != 1:
        raise SimulationError("the bench clock buffer is not where the relock bench expects it")
    return deck.replace(old, old.replace("clk_source", "clock_gated", 1))


def relock_figures(time, clock_run, vctrl, node0, node32, vdd):
    """Relock time, settled error and longest line delay after the clock returns."""
    restarts = crossings(time, clock_run, 0.5)
    if len(restarts) != 1:
        raise WaveError(f"the clock restarts {len(restarts)} times, expected once")
    restart = float(restarts[0])
    start, delay = figures.line_delays(crossings(time, node0, vdd / 2), crossings(time, node32, vdd / 2))
    after = start > restart
    if not np.any(after):
        raise WaveError("no edge entered the line after the gap")
    result = figures.wake_figures(start[after], start[after] + delay[after], restart,
                                  settled_from=SETTLED_FROM)
    return {
        "relock_cycles": result["lock_cycles"],
        "relock_error_lsb": result["lock_error_lsb"],
        "longest_delay_ratio": float(np.max(delay[after]) / PERIOD),
        "vctrl_restart": float(np.interp(restart, time, vctrl)),
    }


def main():
    try:
        env = environment()
        vctrl = trim.locked_vctrl(env)
        deck = gated(whole_circuit(env, "tapline relock after a clock gap", stimulus(vctrl)))
        run("relock", deck, env["folder"])
        waves = read_wrdata(env["folder"] / "relock.txt")
        names = list(waves)
        if len(names) != 5:
            raise WaveError(f"relock.txt has {names}, expected time, gate, vctrl, node 0 and node 32")
        result = relock_figures(*(waves[name] for name in names), env["vdd"])
    except (SimulationError, WaveError, OSError) as failure:
        print(f"relock: {failure}", file=sys.stderr)
        return 1
    print(f"vctrl_trim = {vctrl:.6g}")
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
