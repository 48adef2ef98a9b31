from pwm import figures
from pwm.spice import environment, kit_cells, project_file, run, printed

TAPS = " ".join(f"tap{i}" for i in range(32))
RUNS = 8
# The search times the third clock edge through the line. At vctrl = 0.5 V it leaves the line by
# 5.34 periods at ss_cold (the slowest of the four corners; 4.73 at tt), so six periods hold it
# with 0.66 of a period to spare; eight gave the same vctrl_trim to every printed digit.
CYCLES = 6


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
Vclk clk_source 0 pulse(0 {vdd} {period} 200p 200p {period / 2 - 200e-12} {period})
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


def search(vdd, runs=RUNS):
    """Control lines that find the vctrl at which the line delay of the third edge is one period.

    Regula falsi with the Illinois rule, from runs at 0.5 V and at vdd, where the delay lies
    above and below one period at every corner. The delay is convex in vctrl, so plain regula
    falsi would keep one end. Every run is in one ngspice session, so a mismatch sample keeps
    its draw.
    """
    period = figures.PERIOD
    stop = CYCLES * period
    falsi = "(low * high_error - high * low_error) / (high_error - low_error)"
    return f"""
let low = 0.5
let high = {vdd}
let low_error = 0
let high_error = 0
let kept = 0
let step = 0
while step < {runs}
  let vctrl_try = low
  if step eq 1
    let vctrl_try = high
  end
  if step gt 1
    let vctrl_try = {falsi}
  end
  alterparam vctrl_trim = $&vctrl_try
  reset
  tran 100p {stop} 0 100p
  meas tran node0_rise when v(xline.n0)={vdd / 2} rise=3
  meas tran node32_rise when v(xline.n32)={vdd / 2} rise=3
  let error = node32_rise - node0_rise - {period}
  if error gt 0
    let low = vctrl_try
    let low_error = error
    if kept eq 1
      let high_error = high_error / 2
    end
    let kept = 1
  else
    let high = vctrl_try
    let high_error = error
    if kept eq -1
      let low_error = low_error / 2
    end
    let kept = -1
  end
  if step eq 1
    let kept = 0
  end
  destroy all
  let step = step + 1
end
let vctrl_trim = {falsi}
alterparam vctrl_trim = $&vctrl_trim
reset
echo "vctrl_trim = $&vctrl_trim"
"""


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
