from pwm import figures
from pwm.spice import kit_cells, printed, project_file, run

TAPS = " ".join(f"tap{i}" for i in range(32))
# The line and bias start from their operating point, so the clock starts at once.
CLOCK_START = 0.02
# Each run times one clock edge through the line, counted from 1. From the operating point the
# first edge comes out 0.1 to 0.4 LSB short of the third and the second 0.02 to 0.08 LSB short,
# while later edges stay within about 0.02 LSB of the third. The two runs that place the search
# time the second edge, and the runs that close in on one period the third.
PLACING_EDGE = 2
EDGE = 3
PLACING_RUNS = 2
RUNS = 4
# The first run is at 0.75 V, amid the trims of the four corners and their mismatch samples
# (0.69 to 0.88 V). The second steps from it on a speed slope of 2.7 a volt (2.2 at ss_hot to
# 3.6 at ff_cold) but by at least twice SPACING, so every later secant finds a partner.
START = 0.75
SLOPE = 2.7
LOWEST = 0.5
# A run gives up when its edge has not left the line 2.75 periods after it entered. At ss_cold
# the delay is 2.26 periods at 0.5 V, the lowest that the search tries.
LONGEST = 2.75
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
    ]
    return "\n".join(lines + clamped(target, vdd))


def clamped(target, vdd):
    return [f"if {target} lt {LOWEST}", f"  let {target} = {LOWEST}", "end",
            f"if {target} gt {vdd}", f"  let {target} = {vdd}", "end"]


def second_point(vdd):
    """Control lines that step from the first point on the nominal speed slope."""
    return "\n".join([
        f"let vctrl_1 = vctrl_0 - speed_0 / {SLOPE}",
        f"if vctrl_1 ge {START} and vctrl_1 lt {START + 2 * SPACING}",
        f"  let vctrl_1 = {START + 2 * SPACING}",
        "end",
        f"if vctrl_1 lt {START} and vctrl_1 gt {START - 2 * SPACING}",
        f"  let vctrl_1 = {START - 2 * SPACING}",
        "end",
    ] + clamped("vctrl_1", vdd))


def timed_run(point, edge, vdd):
    """Control lines that run the line at vctrl_<point> until the timed edge has left it.

    The run pauses when the first edge leaves node 32. It then watches node 32 from a quarter
    period before the timed edge would leave with the first edge's delay, and stops at the first
    step at which node 32 is high. The edge before is low again by then, since node 32 stays
    high for at most 0.57 periods. The next reset clears both breakpoints.

    ngspice reports the first pause of each run as "Too many iterations without convergence",
    the message that the gmin stepping of the operating point left behind, and goes on.
    """
    period = figures.PERIOD
    half = vdd / 2
    return "\n".join([
        f"alterparam vctrl_trim = $&vctrl_{point}",
        "reset",
        f"stop when v(xline.n32) > {half}",
        f"tran 100p {(CLOCK_START + edge - 1 + LONGEST) * period} 0 100p",
        f"meas tran first_exit_{point} when v(xline.n32)={half} rise=1",
        f"let watch_{point} = first_exit_{point} + {(edge - 1.25) * period}",
        "delete all",
        f"stop when time > $&watch_{point} when v(xline.n32) > {half}",
        "resume",
        f"meas tran node0_rise_{point} when v(xline.n0)={half} rise={edge}",
        f"meas tran node32_rise_{point} when v(xline.n32)={half} rise={edge}",
        f"let speed_{point} = {period} / (node32_rise_{point} - node0_rise_{point}) - 1",
        f"let over_period = (node32_rise_{point} - node0_rise_{point} - {period}) / {figures.LSB}",
        "let stop_ns = time[length(time) - 1] * 1e9",
        f'echo "trim run {point + 1}: vctrl $&vctrl_{point} V to $&stop_ns ns, line delay $&over_period LSB over one period"',
        "destroy all",
    ])


def search(vdd, runs=RUNS):
    """Control lines that find the vctrl at which the line delay of the third edge is one period.

    Every run is in one ngspice session, so a mismatch sample keeps its draw. The points are
    made before the first run, so they outlive each run's plot.
    """
    if runs < PLACING_RUNS:
        raise ValueError(f"the search needs at least {PLACING_RUNS} runs")
    lines = []
    for point in range(runs):
        lines += [f"let vctrl_{point} = 0", f"let speed_{point} = 0"]
    lines += ["let partner_vctrl = 0", "let partner_speed = 0", "let partner_found = 0",
              "let over_period = 0", "let stop_ns = 0", "let vctrl_trim = 0"]
    for point in range(runs):
        if point == 0:
            lines.append(f"let vctrl_0 = {START}")
        elif point == 1:
            lines.append(second_point(vdd))
        else:
            lines.append(secant(point - 1, list(range(point - 1)), vdd, f"vctrl_{point}"))
        lines.append(timed_run(point, PLACING_EDGE if point < PLACING_RUNS else EDGE, vdd))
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
