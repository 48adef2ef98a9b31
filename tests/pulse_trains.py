import numpy as np


def pulses(time, rises, vdd, edge, width):
    """A 0-to-vdd pulse train with linear edges, rising at the given times."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        value = np.maximum(value, vdd * (up - down))
    return value
