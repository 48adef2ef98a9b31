import os
import sys
from pathlib import Path

import numpy as np

from pwm import figures
from pwm.waves import WaveError, crossings, read_columns, release_time

PERIOD = figures.PERIOD


def load(name, columns):
    return read_columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.txt", columns)


LOOP_SETTLED = 100
LOOP_TRACED = 40


def supply_voltage(waves):
    return float(os.environ.get("SIGNOFF_VDD", "0")) or float(np.max(waves["pd"]))


def loop():
    """Settling of the loop alone, and its mean error once settled, signed (negative: short)."""
    time, waves = load("loop", ["hold", "node0", "node32", "vctrl", "dummy", "up", "dn", "ref", "fb", "supply"])
    vdd = supply_voltage(waves)
    release = release_time(time, waves["hold"], vdd)
    node0 = crossings(time, waves["node0"], vdd / 2)
    node32 = crossings(time, waves["node32"], vdd / 2)
    result = figures.wake_figures(node0, node32, release, settled_from=LOOP_SETTLED)
    start, delay = figures.line_delays(node0, node32)
    settled = (start - release) / PERIOD >= LOOP_SETTLED
    result["settled_error_lsb"] = float(np.mean(delay[settled] - PERIOD) / figures.LSB)
    result["vctrl_final"] = float(waves["vctrl"][-1])
    result["dummy_offset_mv"] = float((waves["dummy"][-1] - waves["vctrl"][-1]) * 1e3)

    # terms of the static phase error over the settled cycles
    late = time >= time[-1] - LOOP_TRACED * PERIOD
    edges = {name: (crossings(time[late], waves[name][late], vdd / 2),
                    crossings(time[late], waves[name][late], vdd / 2, rising=False))
             for name in ("node0", "node32", "ref", "fb", "up", "dn")}
    ref_delay = figures.edge_delay(edges["node0"][0], edges["ref"][0])
    fb_delay = figures.edge_delay(edges["node32"][0], edges["fb"][0])
    result["ref_fb_skew_ps"] = (fb_delay - ref_delay) * 1e12
    result["up_width_ps"] = figures.mean_width(*edges["up"]) * 1e12
    result["dn_width_ps"] = figures.mean_width(*edges["dn"]) * 1e12
    return result


BENCHES = {"loop": loop}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pwm.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        result = BENCHES[argv[1]]()
    except (OSError, WaveError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
