import sys

import numpy as np

from pwm import figures, trim
from pwm.pulses import PERIOD, preset, whole_circuit
from pwm.spice import SimulationError, environment, run
from pwm.waves import WaveError, crossings, read_wrdata

RESET_START = 20.25
RESET_CYCLES = 5
# The logic's wake sequence lets the first edge into the line about five cycles after rstb rises,
# and that edge leaves it within 0.62 periods at every corner, so the run ends a little over
# two cycles after it.
STOP_CYCLES = 33


def stimulus(vctrl):
    """A locked loop whose logic is reset for five cycles from cycle 20."""
    low = RESET_START * PERIOD
    high = (RESET_START + RESET_CYCLES) * PERIOD
    return preset(vctrl).replace(
        "12.2n {vdd})", f"12.2n {{vdd}} {low} {{vdd}} {low + 200e-12} 0 {high} 0 {high + 200e-12} {{vdd}})") + f"""
Vpd pd_source 0 0
.param code_a={figures.CODE_REF} code_b={figures.CODE_REF} code_c={figures.CODE_REF}
.param t_code_b={{1000*period}} t_code_c={{1001*period}}

.control
save v(rstb) v(xdut.vctrl) v(xdut.xline.n0) v(xdut.xline.n32)
tran $&average_step {STOP_CYCLES * PERIOD} 0 $&average_step
set wr_singlescale
set wr_vecnames
wrdata reset.txt v(rstb) v(xdut.vctrl) v(xdut.xline.n0) v(xdut.xline.n32)
.endc
"""


def restart(path, vdd):
    """First line delay after the logic reset, as a share of a period, and vctrl as rstb rises."""
    waves = read_wrdata(path)
    names = list(waves)
    if len(names) != 5:
        raise WaveError(f"{path} has {names}, expected time, rstb, vctrl, node 0 and node 32")
    time, rstb, vctrl, node0, node32 = (waves[name] for name in names)
    rises = crossings(time, rstb, vdd / 2)
    if len(rises) != 2:
        raise WaveError(f"rstb rises {len(rises)} times, expected twice")
    release = float(rises[1])
    start, delay = figures.line_delays(crossings(time, node0, vdd / 2), crossings(time, node32, vdd / 2))
    after = np.nonzero(start > release)[0]
    if len(after) == 0:
        raise WaveError("the line did not restart after the reset")
    return float(delay[after[0]] / PERIOD), float(np.interp(release, time, vctrl))


def main():
    try:
        env = environment()
        vctrl = trim.locked_vctrl(env)
        run("reset", whole_circuit(env, "tapline logic reset from lock", stimulus(vctrl)), env["folder"])
        ratio, vctrl_release = restart(env["folder"] / "reset.txt", env["vdd"])
    except (SimulationError, WaveError, OSError) as failure:
        print(f"reset: {failure}", file=sys.stderr)
        return 1
    print(f"vctrl_trim = {vctrl:.6g}")
    print(f"vctrl_at_release = {vctrl_release:.6g}")
    print(f"start_delay_ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
