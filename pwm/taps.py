import sys

from pwm import figures, trim
from pwm.spice import SimulationError, environment, printed, run
from pwm.waves import WaveError


def node_edges(vdd):
    lines = [f"tran 50p {trim.CYCLES * figures.PERIOD} 0 50p"]
    for node in range(33):
        lines.append(f"meas tran node{node}_rise when v(xline.n{node})={vdd / 2} rise=3")
        lines.append(f'echo "node{node}_rise = $&node{node}_rise"')
    return "\n".join(lines)


def main():
    try:
        env = environment()
        control = trim.search(env["vdd"]) + node_edges(env["vdd"])
        text = run("taps", trim.deck(env, control), env["folder"])
        names = [f"node{node}_rise" for node in range(33)]
        values = printed(text, names + ["vctrl_trim"])
        dnl, inl = figures.tap_linearity([values[name] for name in names])
    except (SimulationError, WaveError, OSError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    print(f"vctrl_trim = {values['vctrl_trim']:.6g}")
    print(f"dnl_lsb = {dnl:.6g}")
    print(f"inl_lsb = {inl:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
