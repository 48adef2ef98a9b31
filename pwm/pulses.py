import sys

import numpy as np

from pwm import figures, fit, model, trim
from pwm.spice import ROOT, SimulationError, environment, kit_cells, project_file, run
from pwm.waves import WaveError, crossings, mean_between, read_wrdata

PERIOD = figures.PERIOD
KIT = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1",
       "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2",
       "sky130_fd_sc_hd__clkbuf_4"]
STOP_CYCLES = 302


def whole_circuit(env, title, bench):
    """The whole circuit on the corner's models, with the bench's stimulus and control."""
    netlist = env["netlist"].read_text()
    parts = [
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        kit_cells(KIT, netlist),
        project_file("cells/tapline.spice").replace("$ROOT", str(ROOT)),
        project_file("cells/wires/delay_line_wires.spice"),
        project_file("cells/wires/tap_mux_wires.spice"),
        project_file("cells/wires/tapline_wires.spice"),
        project_file("benches/common/drive.spice"),
        project_file("benches/common/codes.spice"),
        project_file("benches/common/transient.spice"),
        f".param period={PERIOD}",
        bench,
        ".end",
    ]
    return "\n".join(parts) + "\n"


def preset(vctrl, release=7.5):
    """rstb pulsed before the clock starts, then vctrl held at the trimmed value until
    just before pfd_en rises at the eighth clock edge."""
    return f"""
* STIMULUS
Vrstb rstb_source 0 pwl(0 {{vdd}} 2n {{vdd}} 2.2n 0 12n 0 12.2n {{vdd}})

* VCTRL PRESET
Vtrim trim 0 {vctrl}
Vpreset preset_on 0 pwl(0 0 13n 0 13.2n 1 {{{release}*period}} 1 {{{release}*period+200p}} 0)
Spreset xdut.vctrl trim preset_on 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13
"""


def frames(vctrl):
    return preset(vctrl) + f"""
Vpd pd_source 0 0
.param code_a={figures.CODE_REF} code_b={figures.CODE_HIGH} code_c={figures.CODE_LOW}
.param t_code_b={{100*period}} t_code_c={{200*period}}

.control
save v(pwm) v(xdut.vctrl)
tran $&edge_step {STOP_CYCLES * PERIOD} 0 $&edge_step
set wr_singlescale
set wr_vecnames
wrdata pulses.txt v(pwm) v(xdut.vctrl)
.endc
"""


def widths(path, vdd):
    waves = read_wrdata(path)
    names = list(waves)
    if len(names) != 3:
        raise WaveError(f"{path} has {names}, expected time, pwm and vctrl")
    time, pwm, vctrl = (waves[name] for name in names)
    pulses = figures.pulse_widths(crossings(time, pwm, vdd / 2), crossings(time, pwm, vdd / 2, rising=False))
    if len(pulses) != 3:
        raise WaveError(f"{len(pulses)} whole pulses, expected ref, high and low")
    start, stop = pulses[0][0], pulses[-1][0] + pulses[-1][1]
    return pulses, float(np.interp(start, time, vctrl)), mean_between(time, vctrl, start, stop)


def main():
    try:
        env = environment()
        vctrl = trim.locked_vctrl(env)
        run("pulses", whole_circuit(env, "tapline exact pulses from the trimmed control voltage", frames(vctrl)),
            env["folder"])
        pulses, vctrl_ref, vctrl_frames = widths(env["folder"] / "pulses.txt", env["vdd"])
        codes = [figures.CODE_REF, figures.CODE_HIGH, figures.CODE_LOW]
        error = figures.width_error_lsb([width for _, width in pulses], codes)

        # MODEL FITTED AT THE VCTRL THAT THE LOOP HOLDS IN THESE FRAMES
        parameters = model.Parameters(**fit.fitted(env, vctrl_frames))
        modelled = model.run(parameters, codes, env["folder"])
        model_error = max(abs(width - modelled_width) for (_, width), (_, modelled_width)
                          in zip(pulses, modelled)) / figures.LSB
    except (SimulationError, WaveError, model.ModelError, OSError) as failure:
        print(f"pulses: {failure}", file=sys.stderr)
        return 1
    print(f"vctrl_trim = {vctrl:.6g}")
    print(f"vctrl_ref_frame = {vctrl_ref:.6g}")
    print(f"vctrl_frames = {vctrl_frames:.6g}")
    for label, (_, width), (_, modelled_width) in zip(["ref", "high", "low"], pulses, modelled):
        print(f"width_{label}_lsb = {width / figures.LSB:.6g}")
        print(f"model_width_{label}_lsb = {modelled_width / figures.LSB:.6g}")
    print(f"width_error_lsb = {error:.6g}")
    print(f"model_error_lsb = {model_error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
