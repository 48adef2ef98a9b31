import sys

import numpy as np

from pwm import figures, fit, model, sndr, trim
from pwm.spice import SimulationError, environment, printed, run
from pwm.waves import WaveError

PERIOD = figures.PERIOD
# Edges 3 to 5 through the line, counted from 1, averaged.
FIRST_EDGE = 2
EDGES = 3
RECORDED = ["clk"] + fit.LINE_OUTPUTS
# The mux paths and the combiner are not in this bench. Equal paths and fixed offsets move
# every width alike, so they add only a constant to the output.
MUX_DELAY = 400e-12
SET_OFFSET = 800e-12
RESET_OFFSET = 550e-12


def record(vdd):
    nodes = " ".join(f"v({name})" for name in RECORDED)
    return f"""tran 50p {(trim.CLOCK_START + FIRST_EDGE + EDGES + 1) * PERIOD} 0 50p
set wr_singlescale
set wr_vecnames
wrdata taps.txt {nodes}
"""


def model_parameters(delays):
    """The model with this sample's line outputs, equal mux paths and fixed combiner offsets."""
    return model.Parameters(**fit.line_parameters(delays), mux=[MUX_DELAY] * 32,
                            set_offset=SET_OFFSET, reset_offset=RESET_OFFSET)


def voice(parameters, folder, vvp=model.VVP):
    """A-weighted SNDR of the model coding the 0.5 full-scale 1 kHz sine, and its spectrum."""
    codes = sndr.reference_codes()
    pulses = model.run(parameters, codes, folder, vvp)
    rises = np.array([rise for rise, _ in pulses])
    falls = rises + np.array([width for _, width in pulses])
    times, output = sndr.filtered(rises - rises[0], falls - rises[0], sndr.FREQUENCY)
    rate = 1 / (times[1] - times[0])
    return sndr.sndr(output, rate, sndr.FREQUENCY), sndr.spectrum(output, rate, sndr.FREQUENCY)


def write_profile(path, edges):
    """Each step's DNL and the INL at its end, for the datasheet's plot."""
    dnl, inl = figures.tap_profile(edges)
    np.savetxt(path, np.column_stack([np.arange(1, 33), dnl, inl[1:]]), fmt=["%d", "%.6f", "%.6f"],
               header="step dnl_lsb inl_lsb", comments="")


def main():
    try:
        env = environment()
        text = run("taps", trim.deck(env, trim.search(env["vdd"]) + record(env["vdd"])), env["folder"])
        vctrl = printed(text, ["vctrl_trim"])["vctrl_trim"]
        time, waves = fit.read(env["folder"] / "taps.txt", env["vdd"])
        delays = fit.line_delays(fit.rising_edges(time, waves, env["vdd"], RECORDED), FIRST_EDGE, EDGES)
        taps = [delays[name] for name in fit.TAPS]
        edges = np.append(taps, taps[0] + PERIOD)
        dnl, inl = figures.tap_linearity(edges)
        write_profile(env["folder"] / "linearity.txt", edges)
        sndr_a_db, (frequency, level) = voice(model_parameters(delays), env["folder"])
        np.savetxt(env["folder"] / "spectrum.txt", np.column_stack([frequency, level]),
                   header="frequency_hz level_db", comments="")
    except (SimulationError, WaveError, model.ModelError, sndr.SndrError, OSError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    figures.print_figures({"vctrl_trim": vctrl, "dnl_lsb": dnl, "inl_lsb": inl,
                           "line_error_lsb": (delays["fb"] - delays["ref"] - PERIOD) / figures.LSB,
                           "sndr_a_db": sndr_a_db})
    return 0


if __name__ == "__main__":
    sys.exit(main())
