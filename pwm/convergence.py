import sys

import numpy as np

from pwm import figures
from pwm.waves import WaveError, crossings, read_wrdata

SETTLED_FROM = 100


def settled_delays(path, vdd, settled_from=SETTLED_FROM):
    """Line delays of the cycles from settled_from on, each with its cycle after the release."""
    waves = read_wrdata(path)
    for name in ("v(hold)", "v(xline.n0)", "v(xline.n32)"):
        if name not in waves:
            raise WaveError(f"{path} has no {name}")
    time = next(iter(waves.values()))
    falls = crossings(time, waves["v(hold)"], vdd / 2, rising=False)
    if len(falls) != 1:
        raise WaveError(f"{path}: hold falls {len(falls)} times, expected once")
    start, delay = figures.line_delays(crossings(time, waves["v(xline.n0)"], vdd / 2),
                                       crossings(time, waves["v(xline.n32)"], vdd / 2))
    cycle = np.rint((start - falls[0]) / figures.PERIOD).astype(int)
    keep = cycle >= settled_from
    if not np.any(keep):
        raise WaveError(f"{path}: no cycle from {settled_from} on")
    return cycle[keep], delay[keep]


def agreement(reference, candidate):
    """Settled mean error and worst single delay of a candidate against the reference, in LSB.

    Each argument is (cycles, delays). Only cycles that both runs have are compared.
    """
    common, in_reference, in_candidate = np.intersect1d(reference[0], candidate[0], return_indices=True)
    if len(common) == 0:
        raise WaveError("the two runs share no settled cycle")
    difference = (candidate[1][in_candidate] - reference[1][in_reference]) / figures.LSB
    reference_error = (reference[1][in_reference] - figures.PERIOD) / figures.LSB
    return {
        "reference_error_lsb": float(np.mean(reference_error)),
        "mean_difference_lsb": float(np.mean(difference)),
        "worst_single_difference_lsb": float(difference[np.argmax(np.abs(difference))]),
        "cycles_compared": len(common),
    }


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m pwm.convergence VDD REFERENCE.txt CANDIDATE.txt", file=sys.stderr)
        return 2
    try:
        vdd = float(argv[1])
        result = agreement(settled_delays(argv[2], vdd), settled_delays(argv[3], vdd))
    except (OSError, ValueError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
