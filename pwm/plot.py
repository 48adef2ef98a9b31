import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pwm import figures, model, spice  # noqa: E402
from pwm.waves import WaveError, column, crossings, read_wrdata  # noqa: E402


def spectrum(data, png, title):
    """Level of each harmonic of the filtered 1 kHz tone, from the taps testbench's spectrum file."""
    with open(data) as handle:
        if handle.readline().split() != ["frequency_hz", "level_db"]:
            raise WaveError(f"{data}: not a spectrum file")
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[1] != 2 or len(table) < 20 or not np.all(np.isfinite(table)):
        raise WaveError(f"{data}: garbled spectrum")
    frequency, level = table[:, 0], table[:, 1]
    band = (frequency >= 20) & (frequency <= 20e3)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.vlines(frequency[band] / 1e3, -200, level[band], linewidth=1.5)
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 20.5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level re tone (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def wake_trace(data):
    """vctrl against cycles after release, and the line error in LSB of each cycle, of a wake record."""
    waves = read_wrdata(data)
    time = next(iter(waves.values()))
    pd, node0, node32, vctrl = (column(waves, name) for name in
                                ("v(pd)", "v(xdut.xline.n0)", "v(xdut.xline.n32)", "v(xdut.vctrl)"))
    vdd = float(max(pd))
    release = float(crossings(time, pd, vdd / 2, rising=False)[0])
    start, delay = figures.line_delays(crossings(time, node0, vdd / 2), crossings(time, node32, vdd / 2))
    return ((time - release) / figures.PERIOD, vctrl), (start - release) / figures.PERIOD, \
        (delay - figures.PERIOD) / figures.LSB


def error_axes(axes):
    axes.axhline(0.25, color="grey", linewidth=0.8)
    axes.axhline(-0.25, color="grey", linewidth=0.8)
    axes.set_ylim(-2, 2)
    axes.set_ylabel("line delay - T (LSB)")
    axes.set_xlabel("clock cycles after pd release")


def wake_corners(png, runs):
    """Line error against cycles after release, one trace a corner, from the wake testbench's records."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for label, data in runs:
        _, cycles, line_error = wake_trace(data)
        axes.plot(cycles, line_error, ".-", markersize=2, linewidth=0.6, label=label)
    error_axes(axes)
    axes.set_title("Wake at each corner, line and bias extracted", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def widths(params, png, folder):
    """Width error of every code from 32 to 4063 in the model with fitted parameters."""
    codes = list(range(32, 4064))
    errors = model.width_errors(model.Parameters.read(params), codes, folder)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(codes, errors, ".", markersize=1)
    axes.set_xlabel("code")
    axes.set_ylabel("W - W(2064) - (c - 2064) LSB (LSB)")
    axes.set_title("Model at tt with parameters fitted in the wake testbench", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    return float(np.max(np.abs(errors)))


def linearity(data, png, title):
    """Step DNL and INL of one taps run, from its linearity file."""
    with open(data) as handle:
        if handle.readline().split() != ["step", "dnl_lsb", "inl_lsb"]:
            raise WaveError(f"{data}: not a linearity file")
        table = np.loadtxt(handle, ndmin=2)
    if table.shape != (32, 3) or not np.all(np.isfinite(table)):
        raise WaveError(f"{data}: garbled linearity file")
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.bar(table[:, 0], table[:, 1], width=0.7, label="DNL of the step into tap k")
    axes.plot(table[:, 0], table[:, 2], "o-", color="C1", markersize=3, label="INL at tap k")
    axes.axhline(0.3, color="grey", linewidth=0.8)
    axes.axhline(-0.3, color="grey", linewidth=0.8)
    axes.set_ylim(-0.4, 0.4)
    axes.set_xlabel("step k (tap 32 is the next period's tap 0)")
    axes.set_ylabel("LSB")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def worst_sample(folder, name, worst):
    """The mismatch sample folder whose command log printed the worst value of a figure."""
    samples = sorted(folder.glob("tt_sample_*"))
    if not samples:
        raise WaveError(f"{folder} holds no mismatch samples")
    values = {sample: spice.printed((sample / "command.log").read_text(), [name])[name] for sample in samples}
    return worst(values, key=values.get), values


def datasheet(run, output):
    """The datasheet's curves from one signoff run folder of the whole IP."""
    run, output = Path(run) / "spec", Path(output)
    wake_corners(output / "wake_corners.png",
                 [(corner, run / "wake" / corner / "wake.txt") for corner in CORNERS])
    worst = widths(run / "wake" / "tt" / "params.txt", output / "width_error.png",
                   tempfile.mkdtemp(prefix="widths_"))
    print(f"model_width_error_lsb = {worst:.4f} (codes 32 to 4063, wake parameters at tt)")

    dnl_sample, dnl = worst_sample(run / "taps", "dnl_lsb", max)
    linearity(dnl_sample / "linearity.txt", output / "tap_linearity.png",
              f"Worst of 20 mismatch samples ({dnl_sample.name.replace('_', ' ')}), "
              "line and bias extracted, at tt")
    print(f"worst dnl_lsb = {dnl[dnl_sample]:g} in {dnl_sample.name}")

    sndr_sample, sndr = worst_sample(run / "taps", "sndr_a_db", min)
    spectrum(sndr_sample / "spectrum.txt", output / "spectrum_worst.png",
             f"Model, 0.5 FS 1 kHz sine through the 20 kHz filter, taps of the worst of 20 "
             f"samples ({sndr_sample.name.replace('_', ' ')}) at tt")
    print(f"worst sndr_a_db = {sndr[sndr_sample]:g} in {sndr_sample.name}")


USAGE = """usage: python3 -m pwm.plot WAKE_DATA PNG
       python3 -m pwm.plot datasheet RUN_FOLDER PNG_FOLDER
       python3 -m pwm.plot spectrum SPECTRUM_DATA PNG
       python3 -m pwm.plot wake PNG LABEL=WAKE_DATA ...
       python3 -m pwm.plot widths PARAMS PNG
       python3 -m pwm.plot linearity LINEARITY_DATA PNG TITLE"""


def main(argv):
    if len(argv) == 4 and argv[1] == "datasheet":
        try:
            datasheet(argv[2], argv[3])
        except (OSError, WaveError, ValueError, IndexError, model.ModelError, spice.SimulationError) as error:
            print(f"plot: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) >= 4 and argv[1] == "wake":
        try:
            wake_corners(argv[2], [argument.split("=", 1) for argument in argv[3:]])
        except (OSError, WaveError, ValueError, IndexError) as error:
            print(f"plot: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) == 4 and argv[1] == "widths":
        try:
            worst = widths(argv[2], argv[3], tempfile.mkdtemp(prefix="widths_"))
        except (OSError, model.ModelError, WaveError) as error:
            print(f"plot: {error}", file=sys.stderr)
            return 1
        print(f"model_width_error_lsb = {worst:.4f}")
        return 0
    if len(argv) == 5 and argv[1] == "linearity":
        try:
            linearity(argv[2], argv[3], argv[4])
        except (OSError, WaveError, ValueError) as error:
            print(f"plot: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) == 4 and argv[1] == "spectrum":
        try:
            spectrum(argv[2], argv[3], "Model, 0.5 FS 1 kHz sine through the 20 kHz filter, nominal "
                                       "extracted line and bias at tt, no mismatch")
        except (OSError, WaveError, ValueError) as error:
            print(f"plot: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        (time, vctrl), cycles, line_error = wake_trace(argv[1])
    except (OSError, WaveError, ValueError, IndexError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.plot(time, vctrl)
    upper.set_ylabel("vctrl (V)")
    lower.plot(cycles, line_error, ".", markersize=3)
    error_axes(lower)
    upper.set_title("Wake from power-down at tt, 1.8 V, 27 C, line and bias extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
