import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pwm import figures  # noqa: E402
from pwm.waves import WaveError, crossings, read_wrdata  # noqa: E402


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


def main(argv):
    if len(argv) == 4 and argv[1] == "spectrum":
        try:
            spectrum(argv[2], argv[3], "Model, 0.5 FS 1 kHz sine through the 20 kHz filter, nominal "
                                       "extracted line and bias at tt, no mismatch")
        except (OSError, WaveError, ValueError) as error:
            print(f"plot: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 3:
        print("usage: python3 -m pwm.plot WAKE_DATA PNG | spectrum SPECTRUM_DATA PNG", file=sys.stderr)
        return 2
    try:
        waves = read_wrdata(argv[1])
        time, pd, node0, node32, vctrl, _ = waves.values()
        vdd = float(max(pd))
        release = float(crossings(time, pd, vdd / 2, rising=False)[0])
        start, delay = figures.line_delays(crossings(time, node0, vdd / 2), crossings(time, node32, vdd / 2))
    except (OSError, WaveError, ValueError, IndexError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.plot((time - release) / figures.PERIOD, vctrl)
    upper.set_ylabel("vctrl (V)")
    lower.plot((start - release) / figures.PERIOD, (delay - figures.PERIOD) / figures.LSB, ".", markersize=3)
    lower.axhline(0.25, color="grey", linewidth=0.8)
    lower.axhline(-0.25, color="grey", linewidth=0.8)
    lower.set_ylim(-2, 2)
    lower.set_ylabel("line delay - T (LSB)")
    lower.set_xlabel("clock cycles after pd release")
    upper.set_title("Wake from power-down at tt, 1.8 V, 27 C, line and bias extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
