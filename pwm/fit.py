import re
import sys

import numpy as np

from pwm import figures, trim
from pwm.spice import SimulationError, environment, kit_cells, project_file, run
from pwm.waves import WaveError, column, crossings, read_wrdata

PERIOD = figures.PERIOD
LSB = figures.LSB
TAPS = [f"tap{i}" for i in range(32)]
SELECTS = [f"slo{i}" for i in range(8)] + [f"shi{i}" for i in range(4)]

# Paths k and k + 16 are taken in cycle FIRST_PATH + k, counted in clock edges from the first.
# The bias and the line settle in the two cycles before.
FIRST_PATH = 3
PATH_CYCLES = 16
STOP_CYCLES = FIRST_PATH + PATH_CYCLES + 1
# Each pulse is set in cycle A and reset two cycles later.
SET_CYCLES = [5, 10, 15]
# Node 0 follows the clock by 1 to 3 ns. The stimulus places its edges against this estimate
# with a quarter period to spare.
LINE_ENTRY = 2e-9
KIT = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1",
       "sky130_fd_sc_hd__inv_4"]
LINE_OUTPUTS = ["ref", "fb", "t8", "t24"] + TAPS
RECORDED = ["clk"] + LINE_OUTPUTS + ["mux_out", "pwm"]


def cycle_of(tap):
    return FIRST_PATH + tap % PATH_CYCLES


def select_changes():
    """(time, tap) at which the selects move to each path in turn.

    Each change falls a quarter period before the new tap's edge, while the new tap is low, so
    the mux output makes no extra rising edge.
    """
    changes = []
    for tap in range(PATH_CYCLES):
        start = cycle_of(tap) * PERIOD + LINE_ENTRY + tap * LSB
        changes += [(start - PERIOD / 4, tap), (start + PERIOD / 4, tap + PATH_CYCLES)]
    return changes


def pwl(points, vdd):
    """A PWL source of 0/1 levels at the given change times, with 100 ps edges."""
    text = ["0 0" if not points or points[0][0] > 0 else ""]
    level = 0
    for time, value in points:
        if value == level:
            continue
        text.append(f"{time:.6g} {level * vdd:.6g} {time + 100e-12:.6g} {value * vdd:.6g}")
        level = value
    return "pwl(" + " ".join(part for part in text if part) + ")"


def select_sources(vdd):
    lines = []
    changes = select_changes()
    for name in SELECTS:
        bit = int(name[3:])
        points = []
        for time, tap in changes:
            high = (tap % 8 == bit) if name.startswith("slo") else (tap // 8 == bit)
            points.append((time, int(high)))
        lines.append(f"V{name} {name}_source 0 {pwl(points, vdd)}")
        lines.append(f"X{name}_buffer {name}_source 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def window_sources(vdd):
    """set_win around the ref edge of each set cycle, rst_win from t24 of the next cycle to t24
    of the one after, as the logic opens them for taps 0 to 15."""
    def t24(cycle):
        return cycle * PERIOD + LINE_ENTRY + 0.75 * PERIOD

    set_points, reset_points = [], []
    for cycle in SET_CYCLES:
        set_points += [(t24(cycle - 1), 1), (t24(cycle), 0)]
        reset_points += [(t24(cycle + 1), 1), (t24(cycle + 2), 0)]
    return f"""Vset_win set_win_source 0 {pwl(set_points, vdd)}
Xset_win_buffer set_win_source 0 0 vbench vbench set_win sky130_fd_sc_hd__buf_2
Vrst_win rst_win_source 0 {pwl(reset_points, vdd)}
Xrst_win_buffer rst_win_source 0 0 vbench vbench rst_win sky130_fd_sc_hd__buf_2"""


def fit_bench(vdd, vctrl):
    """Line and bias at vctrl driving the mux and the combiner, loaded as in the whole circuit."""
    taps = " ".join(TAPS)
    selects = " ".join(SELECTS)
    return f"""
.param period={PERIOD}
.param vctrl_trim={vctrl}

* BENCH SUPPLIES AND CLOCK
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} {PERIOD} 200p 200p {PERIOD / 2 - 200e-12} {PERIOD})
Xclk_buffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
Xenable_buffer vbench 0 0 vbench vbench enable sky130_fd_sc_hd__buf_2
Vctrl vctrl 0 {{vctrl_trim}}
Vhold hold 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

* LOGIC OUTPUTS
{select_sources(vdd)}
{window_sources(vdd)}

* LINE AND BIAS
Xbias vctrl enable vbn vbp vdd 0 replica_bias
Xline clk enable vbn vbp {taps} ref fb t8 t24 vdd 0 delay_line
Xline_wires clk enable vbn vbp {taps} ref fb t8 t24 vdd 0 delay_line_wires

* DETECTOR AT REST, THE LOAD OF REF AND FB
Xpfd ref fb 0 up upb dn dnb slip vdd 0 pfd
Xfb_balance fb 0 hold fb_balance_q vdd 0 edge_combiner_flop

* MUX AND COMBINER
Xmux {taps} {selects} mux_out vdd 0 tap_mux
Xmux_wires {taps} {selects} mux_out vdd 0 tap_mux_wires
Xcombiner ref set_win mux_out rst_win hold pwm vdd 0 edge_combiner
Xpwm_load pwm 0 0 vbench vbench pwm_next sky130_fd_sc_hd__inv_4
Cpwm_wire pwm 0 20f

* TOP-LEVEL ROUTES
Cw_ref ref 0 10f
Cw_fb fb 0 10f
Cw_mux_out mux_out 0 15f
Cw_set_win set_win 0 20f
Cw_rst_win rst_win 0 20f
{chr(10).join(f"Cw_{name} {name} 0 25f" for name in SELECTS)}
"""


def record():
    # The whole circuit's 100 ps step, so the model is fitted with the time steps of the runs it
    # is compared with. A 50 ps step moved the line delay by 0.07 LSB and cost twice the time.
    nodes = " ".join(f"v({name})" for name in RECORDED)
    return f"""tran 100p {STOP_CYCLES * PERIOD} 0 100p
set wr_singlescale
set wr_vecnames
wrdata fit.txt {nodes}
"""


def deck(env, vctrl):
    """The fit run at vctrl."""
    netlist = env["netlist"].read_text()
    pfd_cells = re.findall(r"sky130_fd_sc_hd__\w+", project_file("cells/pfd.spice"))
    cells = kit_cells(sorted(set(KIT + pfd_cells)), netlist)
    return (f"tapline model fit of line, mux and combiner\n"
            f".include {env['header']}\n.include {env['netlist']}\n{cells}"
            f"{project_file('cells/wires/delay_line_wires.spice')}"
            f"{project_file('cells/wires/tap_mux_wires.spice')}"
            f"{fit_bench(env['vdd'], vctrl)}\n.control\n{record()}.endc\n.end\n")


def line_delays(rises, first, count):
    """Mean delay of each line output after the clock edge of the same count, over the edges
    first to first + count - 1 (counted from 0). No edge is lost or made inside the line, so
    the k-th edge of an output belongs to the k-th clock edge."""
    clock = rises["clk"]
    result = {}
    for name in LINE_OUTPUTS:
        edges = rises[name]
        if len(edges) < first + count or len(clock) < len(edges):
            raise WaveError(f"{name} has {len(edges)} rising edges for {len(clock)} clock edges")
        delay = (edges - clock[:len(edges)])[first:first + count]
        if np.any(delay <= 0) or np.any(delay > 1.5 * PERIOD):
            raise WaveError(f"{name} does not follow the clock edge of its count")
        result[name] = float(np.mean(delay))
    return result


def rising_edges(time, waves, vdd, names):
    return {name: crossings(time, column(waves, f"v({name})"), vdd / 2) for name in names}


def fit(time, waves, vdd):
    """Model parameters (seconds) from one fit run."""
    rises = rising_edges(time, waves, vdd, RECORDED)
    falls = crossings(time, column(waves, "v(pwm)"), vdd / 2, rising=False)
    parameters = line_delays(rises, FIRST_PATH - 1, PATH_CYCLES)

    mux = []
    for tap in range(32):
        edge = rises[f"tap{tap}"][cycle_of(tap) - 1]
        later = rises["mux_out"][(rises["mux_out"] > edge) & (rises["mux_out"] < edge + PERIOD)]
        if len(later) == 0:
            raise WaveError(f"the mux output does not follow tap {tap} within a period")
        mux.append(float(later[0] - edge))

    pwm_rises, pwm_falls = rises["pwm"], falls
    if len(pwm_rises) != len(SET_CYCLES) or len(pwm_falls) != len(SET_CYCLES):
        raise WaveError(f"pwm rises {len(pwm_rises)} and falls {len(pwm_falls)} times, "
                        f"expected {len(SET_CYCLES)}")
    set_offsets = [rise - rises["ref"][rises["ref"] < rise][-1] for rise in pwm_rises]
    reset_offsets = [fall - rises["mux_out"][rises["mux_out"] < fall][-1] for fall in pwm_falls]
    return {
        **line_parameters(parameters),
        "mux": mux,
        "set_offset": float(np.mean(set_offsets)),
        "reset_offset": float(np.mean(reset_offsets)),
    }


def line_parameters(delays):
    return {"tap": [delays[name] for name in TAPS],
            "ref": delays["ref"], "fb": delays["fb"], "t8": delays["t8"], "t24": delays["t24"]}


def read(path, vdd):
    waves = read_wrdata(path)
    names = list(waves)
    return waves[names[0]], waves


def tap_dnl(taps):
    """Worst |DNL| in LSB of 32 tap delays, the 32nd step closing on the next cycle's tap 0."""
    edges = np.append(np.asarray(taps, dtype=float), taps[0] + PERIOD)
    return figures.tap_linearity(edges)[0]


def summary(parameters):
    """The figures that the model testbench prints of a fit."""
    mux = np.asarray(parameters["mux"])
    return {
        "fit_dnl_lsb": tap_dnl(parameters["tap"]),
        "line_error_lsb": (parameters["fb"] - parameters["ref"] - PERIOD) / LSB,
        "mux_spread_lsb": float((mux.max() - mux.min()) / LSB),
        "mux_delay_ps": float(mux.mean() * 1e12),
        "set_offset_ps": parameters["set_offset"] * 1e12,
        "reset_offset_ps": parameters["reset_offset"] * 1e12,
    }


def fitted(env, vctrl):
    """Model parameters from the fit run at vctrl."""
    run("fit", deck(env, vctrl), env["folder"])
    time, waves = read(env["folder"] / "fit.txt", env["vdd"])
    return fit(time, waves, env["vdd"])


def main():
    try:
        env = environment()
        vctrl = trim.locked_vctrl(env)
        parameters = fitted(env, vctrl)
        result = {"vctrl_trim": vctrl, **summary(parameters)}
    except (SimulationError, WaveError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures.print_figures(result)
    for tap, delay in enumerate(parameters["mux"]):
        print(f"path {tap}: {delay * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
