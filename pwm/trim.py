from pwm import figures
from pwm.spice import kit_cells, printed, project_file, run

TAPS = " ".join(f"tap{i}" for i in range(32))
# The clock starts a quarter period in. The line and bias start from their operating point, so
# nothing waits for the first edge.
CLOCK_START = 0.25
# The search times the third clock edge through the line. At ss_cold, the slowest corner, that
# edge leaves the line 4.0 periods in at vctrl = 0.7 V and 4.62 at 0.5 V, the lowest that the
# search tries. A run stops half a period after those, or a quarter period after the edge left
# in an earlier run at a lower vctrl, since the delay falls as vctrl rises.
FAST = 0.7
FAST_CYCLES = 4.5
SLOW_CYCLES = 5.1
MARGIN_CYCLES = 0.25
# Secant steps on the line's speed, period / delay - 1, which is near linear in vctrl where the
# delay is not. The starts lie about the trimmed values at ff_cold and ss_cold. On the drawn line
# at the four corners and two mismatch samples, the third and fourth runs gave delays within
# 0.02 LSB of one period, about the scatter that device bypass leaves in one delay. The fourth
# keeps the estimate close where the root lies well outside the starts.
STARTS = (0.7, 0.85)
RUNS = 4
LOWEST = 0.5
# A secant is taken to the earlier point nearest one period that lies this far from the newest.
SPACING = 5e-3


def line_bench(vdd):
    """Line and bias on the bench clock, each output loaded as in the whole circuit."""
    period = figures.PERIOD
    loads = "\n".join(f"Ctap{i} tap{i} 0 6f" for i in range(32))
    return f"""
.param period={period}
.param vctrl_trim={vdd / 2}

* BENCH SUPPLIES AND CLOCK
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} {CLOCK_START * period} 200p 200p {period / 2 - 200e-12} {period})
Xclk_buffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
Xenable_buffer vbench 0 0 vbench vbench enable sky130_fd_sc_hd__buf_2
Vctrl vctrl 0 {{vctrl_trim}}

* LINE AND BIAS
Xbias vctrl enable vbn vbp vdd 0 replica_bias
Xline clk enable vbn vbp {TAPS} ref fb t8 t24 vdd 0 delay_line
Xline_wires clk enable vbn vbp {TAPS} ref fb t8 t24 vdd 0 delay_line_wires

* LOADS OF THE MUX, DETECTOR AND COMBINER
{loads}
Cref ref 0 6f
Cfb fb 0 6f
"""


def secant(newest, earlier, vdd, target):
    """Control lines that set target from the secant through point newest and the earlier point
    nearest one period at least SPACING from it (the one before it where none is), within the
    search range."""
    chosen = earlier[-1]
    lines = [f"let partner_vctrl = vctrl_{chosen}", f"let partner_speed = speed_{chosen}",
             "let partner_found = 0"]
    for point in earlier:
        lines += [
            f"if abs(vctrl_{point} - vctrl_{newest}) gt {SPACING}",
            f"  if partner_found eq 0 or abs(speed_{point}) lt abs(partner_speed)",
            f"    let partner_vctrl = vctrl_{point}",
            f"    let partner_speed = speed_{point}",
            "    let partner_found = 1",
            "  end",
            "end",
        ]
    lines += [
        f"let {target} = vctrl_{newest} - speed_{newest} * (vctrl_{newest} - partner_vctrl)"
        f" / (speed_{newest} - partner_speed)",
        f"if {target} lt {LOWEST}",
        f"  let {target} = {LOWEST}",
        "end",
        f"if {target} gt {vdd}",
        f"  let {target} = {vdd}",
        "end",
    ]
    return "\n".join(lines)


def search(vdd, runs=RUNS):
    """Control lines that find the vctrl at which the line delay of the third edge is one period.

    Every run is in one ngspice session, so a mismatch sample keeps its draw. The points are
    made before the first run, so they outlive each run's plot.
    """
    if runs < len(STARTS):
        raise ValueError(f"the search needs at least {len(STARTS)} runs")
    period = figures.PERIOD
    lines = []
    for point in range(runs):
        lines += [f"let vctrl_{point} = 0", f"let speed_{point} = 0", f"let exit_{point} = 0",
                  f"let stop_{point} = 0"]
    lines += ["let partner_vctrl = 0", "let partner_speed = 0", "let partner_found = 0",
              "let over_period = 0", "let stop_ns = 0", "let vctrl_trim = 0"]
    for point in range(runs):
        if point < len(STARTS):
            lines.append(f"let vctrl_{point} = {STARTS[point]}")
        else:
            lines.append(secant(point - 1, list(range(point - 1)), vdd, f"vctrl_{point}"))
        lines += [
            f"let stop_{point} = {SLOW_CYCLES * period}",
            f"if vctrl_{point} ge {FAST}",
            f"  let stop_{point} = {FAST_CYCLES * period}",
            "end",
        ]
        for earlier in range(point):
            lines += [
                f"if vctrl_{earlier} le vctrl_{point} and exit_{earlier} + {MARGIN_CYCLES * period} lt stop_{point}",
                f"  let stop_{point} = exit_{earlier} + {MARGIN_CYCLES * period}",
                "end",
            ]
        lines += [
            f"alterparam vctrl_trim = $&vctrl_{point}",
            "reset",
            f"tran 100p $&stop_{point} 0 100p",
            f"meas tran node0_rise when v(xline.n0)={vdd / 2} rise=3",
            f"meas tran node32_rise when v(xline.n32)={vdd / 2} rise=3",
            f"let speed_{point} = {period} / (node32_rise - node0_rise) - 1",
            f"let exit_{point} = node32_rise",
            f"let over_period = (node32_rise - node0_rise - {period}) / {figures.LSB}",
            f"let stop_ns = stop_{point} * 1e9",
            f'echo "trim run {point + 1}: vctrl $&vctrl_{point} V to $&stop_ns ns, line delay $&over_period LSB over one period"',
            "destroy all",
        ]
    lines += [
        secant(runs - 1, list(range(runs - 1)), vdd, "vctrl_trim"),
        "alterparam vctrl_trim = $&vctrl_trim",
        "reset",
        'echo "vctrl_trim = $&vctrl_trim"',
    ]
    return "\n".join(lines) + "\n"


def deck(env, control):
    netlist = env["netlist"].read_text()
    cells = kit_cells(["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2"], netlist)
    return (f"tapline line and bias trimmed to one period\n"
            f".include {env['header']}\n.include {env['netlist']}\n{cells}"
            f"{project_file('cells/wires/delay_line_wires.spice')}"
            f"{line_bench(env['vdd'])}\n.control\n{control}\n.endc\n.end\n")


def locked_vctrl(env, runs=RUNS):
    text = run("trim", deck(env, search(env["vdd"], runs)), env["folder"])
    return printed(text, ["vctrl_trim"])["vctrl_trim"]
