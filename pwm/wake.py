import sys

import numpy as np

from pwm import figures, fit, logic_power, model
from pwm.pulses import whole_circuit
from pwm.spice import SimulationError, environment, run
from pwm.waves import WaveError, crossings, mean_between, read_columns, release_time

PERIOD = figures.PERIOD
FRAME_CYCLES = 128
CODES = [figures.CODE_REF, figures.CODE_HIGH, figures.CODE_LOW]
# The first frame starts at the eleventh clock edge after the release and runs while the loop
# locks. The ref, high and low frames follow from the first frame boundary after cycle 128, and
# the run ends a little after the low pulse falls.
RELEASE_CYCLES = 5.75
STOP_CYCLES = 435
CODE_HIGH_CYCLES = 200
CODE_LOW_CYCLES = 330
RECORDED = ["pd", "node0", "node32", "vctrl", "pwm", "supply"]
TYPICAL = "tt"


def stimulus():
    """Logic reset before the clock starts, pd released in a clock low phase, and the codes of
    the ref, high and low frames."""
    return f"""
.param t_release={{{RELEASE_CYCLES}*period}}
.param code_a={figures.CODE_REF} code_b={figures.CODE_HIGH} code_c={figures.CODE_LOW}
.param t_code_b={{{CODE_HIGH_CYCLES}*period}} t_code_c={{{CODE_LOW_CYCLES}*period}}

* STIMULUS
Vrstb rstb_source 0 pwl(0 {{vdd}} 2n {{vdd}} 2.2n 0 12n 0 12.2n {{vdd}})
Vpd pd_source 0 pwl(0 {{vdd}} {{t_release}} {{vdd}} {{t_release+200p}} 0)

* WORST DETECTOR STATE
* Armed with dn high, which pfd_en low must clear before the loop runs.
.ic v(xdut.xpfd.armed)={{vdd}} v(xdut.xpfd.dnq)={{vdd}}

.control
save v(pd) v(xdut.xline.n0) v(xdut.xline.n32) v(xdut.vctrl) v(pwm) i(vdd)
tran $&edge_step {STOP_CYCLES * PERIOD:.6g} 0 $&edge_step
rusage all
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(xdut.xline.n0) v(xdut.xline.n32) v(xdut.vctrl) v(pwm) i(vdd)
.endc
"""


def read(path):
    return read_columns(path, RECORDED)


def frame_period(starts):
    """Clock period from the starts of successive frames, 128 cycles apart."""
    spacing = np.diff(np.asarray(starts, dtype=float)) / FRAME_CYCLES
    if len(spacing) == 0:
        raise WaveError("one frame start gives no period")
    if np.ptp(spacing) > 1e-3 * np.mean(spacing) or abs(np.mean(spacing) / PERIOD - 1) > 0.01:
        cycles = ", ".join(f"{value * 1e9:.4f}" for value in spacing)
        raise WaveError(f"frames start {cycles} ns a cycle apart, not {PERIOD * 1e9:g} ns")
    return float(np.mean(spacing))



def measure(time, waves, vdd):
    """Wake figures, the three frames' pulses, vctrl over them and the transistors' current."""
    release = release_time(time, waves["pd"], vdd)
    result = figures.wake_figures(crossings(time, waves["node0"], vdd / 2),
                                  crossings(time, waves["node32"], vdd / 2), release)

    pulses = figures.pulse_widths(crossings(time, waves["pwm"], vdd / 2),
                                  crossings(time, waves["pwm"], vdd / 2, rising=False))
    if len(pulses) != 4:
        raise WaveError(f"{len(pulses)} whole pulses, expected the locking frame, ref, high and low")
    frames = pulses[1:]
    start = frames[0][0]
    if (start - release) / PERIOD < FRAME_CYCLES:
        raise WaveError(f"the ref frame starts {(start - release) / PERIOD:.1f} cycles after the release, "
                        f"before cycle {FRAME_CYCLES}")
    stop = frames[-1][0] + frames[-1][1]
    period = frame_period([pulse_start for pulse_start, _ in frames])

    result["width_error_lsb"] = figures.width_error_lsb([width for _, width in frames], CODES)
    for label, (_, width) in zip(["ref", "high", "low"], frames):
        result[f"width_{label}_lsb"] = width / figures.LSB
    result["vctrl_ref_frame"] = float(np.interp(start, time, waves["vctrl"]))
    result["vctrl_frames"] = mean_between(time, waves["vctrl"], start, stop)
    result["transistor_ma"] = -mean_between(time, waves["supply"], start, start + 2 * FRAME_CYCLES * period) * 1e3
    return result, frames, period


def locked_current(transistor_ma, period, folder):
    """The transistors' current with the routed logic's added.

    The logic runs in d_cosim and draws nothing in the deck. Its current comes from the typical
    Liberty, so the wake testbench adds it at the typical corner only.
    """
    logic = logic_power.estimate(logic_power.NETLIST, folder, period, logic_power.PARASITICS)["logic_ma"]
    return {"logic_ma": logic, "supply_ma": transistor_ma + logic}


def main():
    try:
        env = environment()
        run("wake", whole_circuit(env, "tapline wake, lock and the ref, high and low frames", stimulus()),
            env["folder"])
        time, waves = read(env["folder"] / "wake.txt")
        result, frames, period = measure(time, waves, env["vdd"])

        # MODEL FITTED AT THE VCTRL THAT THE LOOP HOLDS IN THE FRAMES
        parameters = model.Parameters(**fit.fitted(env, result["vctrl_frames"]))
        modelled = model.run(parameters, CODES, env["folder"])
        result["model_error_lsb"] = max(abs(width - modelled_width) for (_, width), (_, modelled_width)
                                        in zip(frames, modelled)) / figures.LSB
        for label, (_, modelled_width) in zip(["ref", "high", "low"], modelled):
            result[f"model_width_{label}_lsb"] = modelled_width / figures.LSB

        if env["corner"] == TYPICAL:
            result.update(locked_current(result["transistor_ma"], period, env["folder"] / "logic_power"))
            print(logic_power.NOTE.format(cycles=logic_power.CYCLES))
    except (SimulationError, WaveError, model.ModelError, logic_power.PowerError, OSError) as failure:
        print(f"wake: {failure}", file=sys.stderr)
        return 1
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
